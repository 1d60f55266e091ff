magic
tech sky130A
magscale 1 2
<< nwell >>
rect -70 -70 270 152
<< mvnsubdiff >>
rect 0 58 200 82
rect 0 24 33 58
rect 67 24 200 58
rect 0 0 200 24
<< mvnsubdiffcont >>
rect 33 24 67 58
<< locali >>
rect 0 58 200 66
rect 0 24 33 58
rect 67 24 133 58
rect 167 24 200 58
rect 0 16 200 24
<< viali >>
rect 133 24 167 58
<< metal1 >>
rect 0 58 200 82
rect 0 24 133 58
rect 167 24 200 58
rect 0 0 200 24
<< end >>
