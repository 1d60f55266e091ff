magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 1920 3290
<< mvpmos >>
rect 140 0 1740 3200
<< mvpdiff >>
rect 50 3188 140 3200
rect 50 12 78 3188
rect 112 12 140 3188
rect 50 0 140 12
rect 1740 3188 1830 3200
rect 1740 12 1768 3188
rect 1802 12 1830 3188
rect 1740 0 1830 12
<< mvpdiffc >>
rect 78 12 112 3188
rect 1768 12 1802 3188
<< poly >>
rect 140 3304 1740 3320
rect 140 3270 923 3304
rect 957 3270 1740 3304
rect 140 3200 1740 3270
rect 140 -40 1740 0
<< polycont >>
rect 923 3270 957 3304
<< locali >>
rect 923 3390 957 3406
rect 923 3304 957 3356
rect 923 3254 957 3270
rect 78 3188 112 3204
rect 78 -76 112 12
rect 78 -124 112 -110
rect 1768 3188 1802 3204
rect 1768 -76 1802 12
rect 1768 -124 1802 -110
<< viali >>
rect 923 3356 957 3390
rect 78 -110 112 -76
rect 1768 -110 1802 -76
<< metal1 >>
rect 912 3390 968 3406
rect 912 3356 923 3390
rect 957 3356 968 3390
rect 912 -60 968 3356
rect 67 -76 1813 -60
rect 67 -110 78 -76
rect 112 -110 1768 -76
rect 1802 -110 1813 -76
rect 67 -130 1813 -110
<< end >>
