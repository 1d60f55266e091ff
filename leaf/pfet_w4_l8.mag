magic
tech sky130A
magscale 1 2
<< nwell >>
rect -40 -90 1920 890
<< mvpmos >>
rect 140 0 1740 800
<< mvpdiff >>
rect 50 788 140 800
rect 50 12 78 788
rect 112 12 140 788
rect 50 0 140 12
rect 1740 788 1830 800
rect 1740 12 1768 788
rect 1802 12 1830 788
rect 1740 0 1830 12
<< mvpdiffc >>
rect 78 12 112 788
rect 1768 12 1802 788
<< poly >>
rect 140 904 1740 920
rect 140 870 923 904
rect 957 870 1740 904
rect 140 800 1740 870
rect 140 -40 1740 0
<< polycont >>
rect 923 870 957 904
<< locali >>
rect 923 990 957 1006
rect 923 904 957 956
rect 923 854 957 870
rect 78 788 112 804
rect 78 -76 112 12
rect 78 -124 112 -110
rect 1768 788 1802 804
rect 1768 -76 1802 12
rect 1768 -124 1802 -110
<< viali >>
rect 923 956 957 990
rect 78 -110 112 -76
rect 1768 -110 1802 -76
<< metal1 >>
rect 912 990 968 1006
rect 912 956 923 990
rect 957 956 968 990
rect 912 940 968 956
rect 67 -76 123 -60
rect 67 -110 78 -76
rect 112 -110 123 -76
rect 67 -130 123 -110
rect 1757 -76 1813 -60
rect 1757 -110 1768 -76
rect 1802 -110 1813 -76
rect 1757 -130 1813 -110
<< end >>
