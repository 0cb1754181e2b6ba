* csw_buf_50 as extracted, without its wiring capacitance
.subckt csw_buf_50 A A_N X X_N VBN VCC VEE
X0 VEE et VEE rppd l=3.66u w=0.5u b=0
X1 VCC X VEE rppd l=9.57u w=0.5u b=0
X2 X_N VCC VEE rppd l=9.57u
+ w=0.5u b=0
XQF2 e3 e3 f2 VEE npn13g2 nx=1
XQA X_N A e3 VEE npn13g2 nx=1
XQF1 f2 f2 f1 VEE npn13g2 nx=1
XQT f1 VBN et VEE npn13g2 nx=1
XQAN X A_N e3 VEE npn13g2 nx=1
.ends csw_buf_50
