magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 3520 890
<< mvpmos >>
rect 140 0 3340 800
<< mvpdiff >>
rect 50 788 140 800
rect 50 12 78 788
rect 112 12 140 788
rect 50 0 140 12
rect 3340 788 3430 800
rect 3340 12 3368 788
rect 3402 12 3430 788
rect 3340 0 3430 12
<< mvpdiffc >>
rect 78 12 112 788
rect 3368 12 3402 788
<< poly >>
rect 140 904 3340 920
rect 140 870 1723 904
rect 1757 870 3340 904
rect 140 800 3340 870
rect 140 -40 3340 0
<< polycont >>
rect 1723 870 1757 904
<< locali >>
rect 1723 990 1757 1006
rect 1723 904 1757 956
rect 1723 854 1757 870
rect 78 788 112 804
rect 78 -76 112 12
rect 78 -124 112 -110
rect 3368 788 3402 804
rect 3368 -76 3402 12
rect 3368 -124 3402 -110
<< viali >>
rect 1723 956 1757 990
rect 78 -110 112 -76
rect 3368 -110 3402 -76
<< metal1 >>
rect 1712 990 1768 1006
rect 1712 956 1723 990
rect 1757 956 1768 990
rect 1712 940 1768 956
rect 67 -76 123 -60
rect 67 -110 78 -76
rect 112 -110 123 -76
rect 67 -130 123 -110
rect 3357 -76 3413 -60
rect 3357 -110 3368 -76
rect 3402 -110 3413 -76
rect 3357 -130 3413 -110
<< end >>
