.SUBCKT csw_mux4_100 A0 A0_N A1 A1_N A2 A2_N A3 A3_N S0 S0_N S1 S1_N X X_N VBN VCC VEE
*.PININFO A0:I A0_N:I A1:I A1_N:I A2:I A2_N:I A3:I A3_N:I S0:I S0_N:I S1:I S1_N:I X:O X_N:O VBN:I VCC:B VEE:B
* DATA PAIRS, LEVEL 3
XQA0 X_N A0 E0 VEE npn13G2 Nx=1
XQA0N X A0_N E0 VEE npn13G2 Nx=1
XQA1 X_N A1 E1 VEE npn13G2 Nx=1
XQA1N X A1_N E1 VEE npn13G2 Nx=1
XQA2 X_N A2 E2 VEE npn13G2 Nx=1
XQA2N X A2_N E2 VEE npn13G2 Nx=1
XQA3 X_N A3 E3 VEE npn13G2 Nx=1
XQA3N X A3_N E3 VEE npn13G2 Nx=1
* S0 PAIRS, LEVEL 2
XQS0L E1 S0 L0 VEE npn13G2 Nx=1
XQS0LN E0 S0_N L0 VEE npn13G2 Nx=1
XQS0H E3 S0 L1 VEE npn13G2 Nx=1
XQS0HN E2 S0_N L1 VEE npn13G2 Nx=1
* S1 PAIR, LEVEL 1
XQS1 L1 S1 T VEE npn13G2 Nx=1
XQS1N L0 S1_N T VEE npn13G2 Nx=1
* TAIL AND LOADS
XQT T VBN ET VEE npn13G2 Nx=2
XRX VCC X VEE rppd w=0.5u l=4.645u
XRXN VCC X_N VEE rppd w=0.5u l=4.645u
XRE ET VEE VEE rppd w=0.5u l=1.695u
.ENDS
