magic
tech sky130A
magscale 1 2
<< xpolycontact >>
rect 21 10793 159 11225
rect 21 0 159 432
<< ppolyres >>
rect 21 432 159 10793
<< viali >>
rect 45 10817 135 11201
rect 45 24 135 408
<< metal1 >>
rect 21 11201 159 11225
rect 21 10817 45 11201
rect 135 10817 159 11201
rect 21 408 159 10817
rect 21 24 45 408
rect 135 24 159 408
rect 21 0 159 24
<< end >>
