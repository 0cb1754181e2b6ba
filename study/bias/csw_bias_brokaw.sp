* Candidate B for csw_bias: a Brokaw core above VEE, translated to a VCC-side target by a matched follower
.SUBCKT csw_bias VBN VCC VEE
* BROKAW CORE, V_BG AT NODE BG ABOVE VEE
XQC1 P1 BG EC1 VEE npn13G2 Nx=8
XRC2 EC1 EC VEE rppd w=0.5u l=5.04u
XQC2 P2 BG EC VEE npn13G2 Nx=1
XRC1 EC VEE VEE rppd w=0.5u l=19.5u
XQP1A VCC VCC P1A VEE npn13G2 Nx=1
XQP1B P1A P1A P1B VEE npn13G2 Nx=1
XRP1 P1B P1 VEE rppd w=0.5u l=16u
XQP2A VCC VCC P2A VEE npn13G2 Nx=1
XQP2B P2A P2A P2B VEE npn13G2 Nx=1
XRP2 P2B P2 VEE rppd w=0.5u l=16u
* CORE AMPLIFIER AND BG DRIVER
XQX1 H P1 EX VEE npn13G2 Nx=1
XQX2 X2 P2 EX VEE npn13G2 Nx=1
XQX2A VCC VCC X2A VEE npn13G2 Nx=1
XQX2B X2A X2A X2 VEE npn13G2 Nx=1
XQXT EX LOC EXT VEE npn13G2 Nx=1
XRXT EXT VEE VEE rppd w=0.5u l=3.66u
XQHD VCC VCC HD VEE npn13G2 Nx=1
XRH HD H VEE rppd w=0.5u l=79u
XQBA VCC VCC BA VEE npn13G2 Nx=1
XQBB BA BA BC VEE npn13G2 Nx=1
XQB BC H BG VEE npn13G2 Nx=2
XQBS BG LOC EBS VEE npn13G2 Nx=2
XRBS EBS VEE VEE rppd w=0.5u l=1.7u
* TRANSLATION TO THE VCC SIDE
XRTT VCC T VEE rppd w=0.5u l=12.5u
XQTD T T TV VEE npn13G2 Nx=2
XQV TV H EV VEE npn13G2 Nx=2
XRV EV VEE VEE rppd w=0.5u l=23u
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
XQSU K K LOC VEE npn13G2 Nx=1
XQKILL K LOC EKILL VEE npn13G2 Nx=1
XRKILL EKILL VEE VEE rppd w=0.5u l=7.6u
.ENDS
