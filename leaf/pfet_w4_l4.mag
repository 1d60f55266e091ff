magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 1120 890
<< mvpmos >>
rect 140 0 940 800
<< mvpdiff >>
rect 50 788 140 800
rect 50 12 78 788
rect 112 12 140 788
rect 50 0 140 12
rect 940 788 1030 800
rect 940 12 968 788
rect 1002 12 1030 788
rect 940 0 1030 12
<< mvpdiffc >>
rect 78 12 112 788
rect 968 12 1002 788
<< poly >>
rect 140 904 940 920
rect 140 870 523 904
rect 557 870 940 904
rect 140 800 940 870
rect 140 -40 940 0
<< polycont >>
rect 523 870 557 904
<< locali >>
rect 523 990 557 1006
rect 523 904 557 956
rect 523 854 557 870
rect 78 788 112 804
rect 78 -76 112 12
rect 78 -124 112 -110
rect 968 788 1002 804
rect 968 -76 1002 12
rect 968 -124 1002 -110
<< viali >>
rect 523 956 557 990
rect 78 -110 112 -76
rect 968 -110 1002 -76
<< metal1 >>
rect 512 990 568 1006
rect 512 956 523 990
rect 557 956 568 990
rect 512 940 568 956
rect 67 -76 123 -60
rect 67 -110 78 -76
rect 112 -110 123 -76
rect 67 -130 123 -110
rect 957 -76 1013 -60
rect 957 -110 968 -76
rect 1002 -110 1013 -76
rect 957 -130 1013 -110
<< end >>
