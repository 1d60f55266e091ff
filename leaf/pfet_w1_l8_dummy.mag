magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 1920 290
<< mvpmos >>
rect 140 0 1740 200
<< mvpdiff >>
rect 50 188 140 200
rect 50 12 78 188
rect 112 12 140 188
rect 50 0 140 12
rect 1740 188 1830 200
rect 1740 12 1768 188
rect 1802 12 1830 188
rect 1740 0 1830 12
<< mvpdiffc >>
rect 78 12 112 188
rect 1768 12 1802 188
<< poly >>
rect 140 304 1740 320
rect 140 270 923 304
rect 957 270 1740 304
rect 140 200 1740 270
rect 140 -40 1740 0
<< polycont >>
rect 923 270 957 304
<< locali >>
rect 923 390 957 406
rect 923 304 957 356
rect 923 254 957 270
rect 78 188 112 204
rect 78 -76 112 12
rect 78 -124 112 -110
rect 1768 188 1802 204
rect 1768 -76 1802 12
rect 1768 -124 1802 -110
<< viali >>
rect 923 356 957 390
rect 78 -110 112 -76
rect 1768 -110 1802 -76
<< metal1 >>
rect 912 390 968 406
rect 912 356 923 390
rect 957 356 968 390
rect 912 -60 968 356
rect 67 -76 1813 -60
rect 67 -110 78 -76
rect 112 -110 1768 -76
rect 1802 -110 1813 -76
rect 67 -130 1813 -110
<< end >>
