magic
tech sky130A
magscale 1 2
<< mvnmos >>
rect 140 0 240 400
<< mvndiff >>
rect 50 388 140 400
rect 50 12 78 388
rect 112 12 140 388
rect 50 0 140 12
rect 240 388 330 400
rect 240 12 268 388
rect 302 12 330 388
rect 240 0 330 12
<< mvndiffc >>
rect 78 12 112 388
rect 268 12 302 388
<< poly >>
rect 140 504 240 520
rect 140 470 173 504
rect 207 470 240 504
rect 140 400 240 470
rect 140 -40 240 0
<< polycont >>
rect 173 470 207 504
<< locali >>
rect 173 590 207 606
rect 173 504 207 556
rect 173 454 207 470
rect 78 388 112 404
rect 78 -76 112 12
rect 78 -124 112 -110
rect 268 388 302 404
rect 268 -76 302 12
rect 268 -124 302 -110
<< viali >>
rect 173 556 207 590
rect 78 -110 112 -76
rect 268 -110 302 -76
<< metal1 >>
rect 162 590 218 606
rect 162 556 173 590
rect 207 556 218 590
rect 162 540 218 556
rect 67 -76 123 -60
rect 67 -110 78 -76
rect 112 -110 123 -76
rect 67 -130 123 -110
rect 257 -76 313 -60
rect 257 -110 268 -76
rect 302 -110 313 -76
rect 257 -130 313 -110
<< end >>
