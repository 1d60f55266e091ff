magic
tech sky130A
magscale 1 2
<< nwell >>
rect -70 -70 152 270
<< mvnsubdiff >>
rect 0 0 82 200
<< metal1 >>
rect 0 0 82 200
<< end >>
