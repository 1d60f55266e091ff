magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 1120 3290
<< mvpmos >>
rect 140 0 940 3200
<< mvpdiff >>
rect 50 3188 140 3200
rect 50 12 78 3188
rect 112 12 140 3188
rect 50 0 140 12
rect 940 3188 1030 3200
rect 940 12 968 3188
rect 1002 12 1030 3188
rect 940 0 1030 12
<< mvpdiffc >>
rect 78 12 112 3188
rect 968 12 1002 3188
<< poly >>
rect 140 3304 940 3320
rect 140 3270 523 3304
rect 557 3270 940 3304
rect 140 3200 940 3270
rect 140 -40 940 0
<< polycont >>
rect 523 3270 557 3304
<< locali >>
rect 523 3390 557 3406
rect 523 3304 557 3356
rect 523 3254 557 3270
rect 78 3188 112 3204
rect 78 -76 112 12
rect 78 -124 112 -110
rect 968 3188 1002 3204
rect 968 -76 1002 12
rect 968 -124 1002 -110
<< viali >>
rect 523 3356 557 3390
rect 78 -110 112 -76
rect 968 -110 1002 -76
<< metal1 >>
rect 512 3390 568 3406
rect 512 3356 523 3390
rect 557 3356 568 3390
rect 512 -60 568 3356
rect 67 -76 1013 -60
rect 67 -110 78 -76
rect 112 -110 968 -76
rect 1002 -110 1013 -76
rect 67 -130 1013 -110
<< end >>
