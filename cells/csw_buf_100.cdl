.SUBCKT csw_buf_100 A A_N X X_N VBN VCC VEE
*.PININFO A:I A_N:I X:O X_N:O VBN:I VCC:B VEE:B
XQA X_N A E3 VEE npn13G2 Nx=1
XQAN X A_N E3 VEE npn13G2 Nx=1
XQF2 E3 E3 F2 VEE npn13G2 Nx=1
XQF1 F2 F2 F1 VEE npn13G2 Nx=1
XQT F1 VBN ET VEE npn13G2 Nx=2
XRX VCC X VEE rppd w=0.5u l=4.645u
XRXN VCC X_N VEE rppd w=0.5u l=4.645u
XRE ET VEE VEE rppd w=0.5u l=1.695u
.ENDS
