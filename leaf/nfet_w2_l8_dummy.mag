magic
tech sky130A
magscale 1 2
<< mvnmos >>
rect 140 0 1740 400
<< mvndiff >>
rect 50 388 140 400
rect 50 12 78 388
rect 112 12 140 388
rect 50 0 140 12
rect 1740 388 1830 400
rect 1740 12 1768 388
rect 1802 12 1830 388
rect 1740 0 1830 12
<< mvndiffc >>
rect 78 12 112 388
rect 1768 12 1802 388
<< poly >>
rect 140 504 1740 520
rect 140 470 923 504
rect 957 470 1740 504
rect 140 400 1740 470
rect 140 -40 1740 0
<< polycont >>
rect 923 470 957 504
<< locali >>
rect 923 590 957 606
rect 923 504 957 556
rect 923 454 957 470
rect 78 388 112 404
rect 78 -76 112 12
rect 78 -124 112 -110
rect 1768 388 1802 404
rect 1768 -76 1802 12
rect 1768 -124 1802 -110
<< viali >>
rect 923 556 957 590
rect 78 -110 112 -76
rect 1768 -110 1802 -76
<< metal1 >>
rect 912 590 968 606
rect 912 556 923 590
rect 957 556 968 590
rect 912 -60 968 556
rect 67 -76 1813 -60
rect 67 -110 78 -76
rect 112 -110 1768 -76
rect 1802 -110 1813 -76
rect 67 -130 1813 -110
<< end >>
