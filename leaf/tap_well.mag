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
rect 16 58 184 66
rect 16 24 33 58
rect 67 24 133 58
rect 167 24 184 58
rect 16 16 184 24
<< viali >>
rect 133 24 167 58
<< metal1 >>
rect 117 58 183 82
rect 117 24 133 58
rect 167 24 183 58
rect 117 0 183 24
<< end >>
