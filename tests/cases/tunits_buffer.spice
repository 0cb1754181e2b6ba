* a buffer netlist in the form signoff extract writes
.subckt csw_buf_50 A A_N X X_N VBN VCC VEE
X0 VEE et VEE rppd l=3.66u w=0.5u b=0
X1 VCC X VEE rppd l=9.57u w=0.5u b=0
X2 X_N VCC VEE rppd l=9.6u w=0.5u b=0
XQA X_N A e3 VEE npn13g2 nx=1
XQAN X A_N e3 VEE npn13g2 nx=1
XQT e3 VBN et VEE npn13g2 nx=1
Cw0 A A_N 1.7896e-16
.ends csw_buf_50
