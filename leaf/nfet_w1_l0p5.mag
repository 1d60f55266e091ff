magic
tech sky130A
magscale 1 2
<< mvnmos >>
rect 140 0 240 200
<< mvndiff >>
rect 50 188 140 200
rect 50 12 78 188
rect 112 12 140 188
rect 50 0 140 12
rect 240 188 330 200
rect 240 12 268 188
rect 302 12 330 188
rect 240 0 330 12
<< mvndiffc >>
rect 78 12 112 188
rect 268 12 302 188
<< poly >>
rect 140 304 240 320
rect 140 270 173 304
rect 207 270 240 304
rect 140 200 240 270
rect 140 -40 240 0
<< polycont >>
rect 173 270 207 304
<< locali >>
rect 173 390 207 406
rect 173 304 207 356
rect 173 254 207 270
rect 78 188 112 204
rect 78 -76 112 12
rect 78 -124 112 -110
rect 268 188 302 204
rect 268 -76 302 12
rect 268 -124 302 -110
<< viali >>
rect 173 356 207 390
rect 78 -110 112 -76
rect 268 -110 302 -76
<< metal1 >>
rect 162 390 218 406
rect 162 356 173 390
rect 207 356 218 390
rect 162 340 218 356
rect 67 -76 123 -60
rect 67 -110 78 -76
rect 112 -110 123 -76
rect 67 -130 123 -110
rect 257 -76 313 -60
rect 257 -110 268 -76
rect 302 -110 313 -76
rect 257 -130 313 -110
<< end >>
