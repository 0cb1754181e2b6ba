.SUBCKT csw_bias VBN VCC VEE
*.PININFO VBN:O VCC:B VEE:B
* BAND GAP, BOTTOM NODE N = VCC - V_BG
XRB1 VCC B1 VEE rppd w=0.5u l=21.8u
XQB1 B1 B1 N VEE npn13G2 Nx=1
XQB2 C2 B1 E2 VEE npn13G2 Nx=4
XRB3 E2 N VEE rppd w=0.5u l=5.04u
XRB2 VCC C2 VEE rppd w=0.5u l=33u
XQB3 VCC C2 N VEE npn13G2 Nx=1
XRT1 VCC T VEE rppd w=0.5u l=25.3u
XRT2 T N VEE rppd w=0.5u l=21.4u
XRN1 N NM VEE rppd w=0.5u l=4.65u
XRN2 NM NS VEE rppd w=0.5u l=5.67u
XQN NS LOC EN VEE npn13G2 Nx=4
XREN EN VEE VEE rppd w=0.5u l=0.709u
* SENSE AND INPUT FOLLOWERS
XRREF VCC S VEE rppd w=0.5u l=22.75u
XQIF VCC VCC IF VEE npn13G2 Nx=1
XQIS IF S SI VEE npn13G2 Nx=1
XQIT IF T TI VEE npn13G2 Nx=1
XRCS SI S2 VEE rppd w=0.5u l=11.9u
XRCT TI T2 VEE rppd w=0.5u l=11.9u
XQKSD S2 S2 KS VEE npn13G2 Nx=1
XQKS KS LOC EKS VEE npn13G2 Nx=1
XRKS EKS VEE VEE rppd w=0.5u l=3.66u
XQKTD T2 T2 KT VEE npn13G2 Nx=1
XQKT KT LOC EKT VEE npn13G2 Nx=1
XRKT EKT VEE VEE rppd w=0.5u l=3.66u
* ERROR PAIR
XQA1 VCC VCC A1 VEE npn13G2 Nx=1
XQA2 A1 A1 A VEE npn13G2 Nx=1
XQEA A S2 EP VEE npn13G2 Nx=1
XQEB BD T2 EP VEE npn13G2 Nx=1
XQBD G G BD VEE npn13G2 Nx=1
XRTAIL EP VEE VEE rppd w=0.5u l=24.4u
XRG VCC G VEE rppd w=0.5u l=43u
* COMPENSATION
XCC G VCC cap_cmim w=16.8u l=12u
* REFERENCE SOURCE
XQS S G SE VEE npn13G2 Nx=1
XRS SE F VEE rppd w=0.5u l=7.6u
* REFERENCE AND FOLLOWER
XQD F F C VEE npn13G2 Nx=1
XQR C LOC ER VEE npn13G2 Nx=1
XRER ER VEE VEE rppd w=0.5u l=3.66u
XQF1 VCC VCC F1 VEE npn13G2 Nx=1
XQF2 F1 F1 FC VEE npn13G2 Nx=1
XQF FC F LOC VEE npn13G2 Nx=1
XRFS LOC VEE VEE rppd w=0.5u l=8.1u
XRBAL LOC VBN VEE rppd w=4u l=0.5u
* START-UP
XQSF VCC VCC SF VEE npn13G2 Nx=1
XRSU SF K VEE rppd w=0.5u l=59u
XQK1 K K K1 VEE npn13G2 Nx=1
XQK2 K1 K1 VEE VEE npn13G2 Nx=1
XQSU NM K LOC VEE npn13G2 Nx=1
XQKILL K LOC EKILL VEE npn13G2 Nx=1
XRKILL EKILL VEE VEE rppd w=0.5u l=7.6u
.ENDS
