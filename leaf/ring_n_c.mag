magic
tech sky130A
<< nwell >>
rect -35 -35 76 76
<< mvnsubdiff >>
rect 0 0 41 41
<< locali >>
rect 0 8 41 33
rect 8 0 33 8
rect 8 33 33 41
<< metal1 >>
rect 0 0 41 41
<< end >>
