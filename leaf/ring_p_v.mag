magic
tech sky130A
magscale 1 2
<< mvpsubdiff >>
rect 0 67 82 200
rect 0 33 24 67
rect 58 33 82 67
rect 0 0 82 33
<< mvpsubdiffcont >>
rect 24 33 58 67
<< locali >>
rect 16 167 66 200
rect 16 133 24 167
rect 58 133 66 167
rect 16 67 66 133
rect 16 33 24 67
rect 58 33 66 67
rect 16 0 66 33
<< viali >>
rect 24 133 58 167
<< metal1 >>
rect 0 167 82 200
rect 0 133 24 167
rect 58 133 82 167
rect 0 0 82 133
<< end >>
