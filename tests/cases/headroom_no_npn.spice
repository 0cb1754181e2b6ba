* a buffer netlist whose transistors were lost in extraction
.subckt csw_buf_50 A A_N X X_N VBN VCC VEE
X0 VEE et VEE rppd l=3.66u w=0.5u b=0
X1 VCC X VEE rppd l=9.57u w=0.5u b=0
X2 X_N VCC VEE rppd l=9.57u w=0.5u b=0
Cw0 A A_N 1.7896e-16
.ends csw_buf_50
