.SUBCKT csw_ls_200 A A_N X2 X2_N X1 X1_N VBN VCC VEE
*.PININFO A:I A_N:I X2:O X2_N:O X1:O X1_N:O VBN:I VCC:B VEE:B
XQF VCC A X2 VEE npn13G2 Nx=1
XQFN VCC A_N X2_N VEE npn13G2 Nx=1
XQD X2 X2 X1 VEE npn13G2 Nx=1
XQDN X2_N X2_N X1_N VEE npn13G2 Nx=1
XRH X1 H VEE rppd w=0.5u l=6.125u
XRHN X1_N H_N VEE rppd w=0.5u l=6.125u
XQS H VBN ES VEE npn13G2 Nx=4
XQSN H_N VBN ES_N VEE npn13G2 Nx=4
XRS ES VEE VEE rppd w=0.5u l=0.71u
XRSN ES_N VEE VEE rppd w=0.5u l=0.71u
.ENDS
