* BIAS CELL
* The reference resistor ends at the follower base, so I(R_ref + Re) = VCC - 2 Vbe.
* The sink is a choice of this study (about 50 uA at typ), as the plan gives no value.
* All lengths are for rppd at w = 0.5 um, where the typical model gives 507.8 ohm/um plus 140 ohm of heads.
.subckt bias vcc vbn vee lref=64.71e-6
XRref vcc ref vee rppd w=0.5e-6 l={lref}
Vreference ref refc 0
XQref refc vbn eref vee npn13G2 Nx=1
XRe eref vee vee rppd w=0.5e-6 l=3.663e-6

XD1 vcc vcc d1 vee npn13G2 Nx=1
XD2 d1 d1 fc vee npn13G2 Nx=1
Vfollower fc fcs 0
XQf fcs ref vbn vee npn13G2 Nx=1
XRsink vbn vee vee rppd w=0.5e-6 l=34e-6
.ends

* TAIL
.subckt tail t vbn vee nx=1 lre=3.663e-6
XQ t vbn e vee npn13G2 Nx={nx}
XRe e vee vee rppd w=0.5e-6 l={lre}
.ends

* SWITCH PAIR AND LEVEL-FILL DIODES
.subckt pair a a_n x x_n t vee
XQa x_n a s vee npn13G2 Nx=1
XQb x a_n s vee npn13G2 Nx=1
XF1 s s f vee npn13G2 Nx=1
XF2 f f t vee npn13G2 Nx=1
.ends

* LOAD PAIR
* Serves as a gate's own R_L pair and as csw_term.
.subckt load vcc x x_n vee lrl=9.57e-6
XRx vcc x vee rppd w=0.5e-6 l={lrl}
XRn vcc x_n vee rppd w=0.5e-6 l={lrl}
.ends
