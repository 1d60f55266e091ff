magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 3520 290
<< mvpmos >>
rect 140 0 3340 200
<< mvpdiff >>
rect 50 188 140 200
rect 50 12 78 188
rect 112 12 140 188
rect 50 0 140 12
rect 3340 188 3430 200
rect 3340 12 3368 188
rect 3402 12 3430 188
rect 3340 0 3430 12
<< mvpdiffc >>
rect 78 12 112 188
rect 3368 12 3402 188
<< poly >>
rect 140 304 3340 320
rect 140 270 1723 304
rect 1757 270 3340 304
rect 140 200 3340 270
rect 140 -40 3340 0
<< polycont >>
rect 1723 270 1757 304
<< locali >>
rect 1723 390 1757 406
rect 1723 304 1757 356
rect 1723 254 1757 270
rect 78 188 112 204
rect 78 -76 112 12
rect 78 -124 112 -110
rect 3368 188 3402 204
rect 3368 -76 3402 12
rect 3368 -124 3402 -110
<< viali >>
rect 1723 356 1757 390
rect 78 -110 112 -76
rect 3368 -110 3402 -76
<< metal1 >>
rect 1712 390 1768 406
rect 1712 356 1723 390
rect 1757 356 1768 390
rect 1712 -60 1768 356
rect 67 -76 3413 -60
rect 67 -110 78 -76
rect 112 -110 3368 -76
rect 3402 -110 3413 -76
rect 67 -130 3413 -110
<< end >>
