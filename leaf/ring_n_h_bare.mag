magic
tech sky130A
magscale 1 2
<< nwell >>
rect -70 -70 270 152
<< mvnsubdiff >>
rect 0 0 200 82
<< metal1 >>
rect 0 0 200 82
<< end >>
