.SUBCKT csw_bias VBN VCC VEE
*.PININFO VBN:O VCC:B VEE:B
* DIODE THAT KEEPS SOME CURRENT IN THE CELL
XRG VCC G VEE rppd w=0.5u l=43u
XQBD G G VEE VEE npn13G2 Nx=1
* REFERENCE WITHOUT ITS FOLLOWER
XRC VCC C VEE rppd w=0.5u l=24.5u
XQR C LOC ER VEE npn13G2 Nx=1
XRER ER VEE VEE rppd w=0.5u l=3.66u
XRFS LOC VEE VEE rppd w=0.5u l=33u
XRBAL LOC VBN VEE rppd w=4u l=0.5u
.ENDS
