magic
tech sky130A
magscale 1 2
<< mvnmos >>
rect 140 0 1740 1600
<< mvndiff >>
rect 50 1588 140 1600
rect 50 12 78 1588
rect 112 12 140 1588
rect 50 0 140 12
rect 1740 1588 1830 1600
rect 1740 12 1768 1588
rect 1802 12 1830 1588
rect 1740 0 1830 12
<< mvndiffc >>
rect 78 12 112 1588
rect 1768 12 1802 1588
<< poly >>
rect 140 1704 1740 1720
rect 140 1670 923 1704
rect 957 1670 1740 1704
rect 140 1600 1740 1670
rect 140 -40 1740 0
<< polycont >>
rect 923 1670 957 1704
<< locali >>
rect 923 1790 957 1806
rect 923 1704 957 1756
rect 923 1654 957 1670
rect 78 1588 112 1604
rect 78 -76 112 12
rect 78 -124 112 -110
rect 1768 1588 1802 1604
rect 1768 -76 1802 12
rect 1768 -124 1802 -110
<< viali >>
rect 923 1756 957 1790
rect 78 -110 112 -76
rect 1768 -110 1802 -76
<< metal1 >>
rect 912 1790 968 1806
rect 912 1756 923 1790
rect 957 1756 968 1790
rect 912 -60 968 1756
rect 67 -76 1813 -60
rect 67 -110 78 -76
rect 112 -110 1768 -76
rect 1802 -110 1813 -76
rect 67 -130 1813 -110
<< end >>
