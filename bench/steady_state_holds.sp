* ---------------------------------------------------------------------------
* steady_state_holds.sp   Holds on the slow nodes of the coupled gates
* ---------------------------------------------------------------------------

* Each slow node is held at held_TAG through a damped inductor, open at the
* LO, so the node keeps its own ripple. The pair networks are held at the
* node between the gate filter resistor and the pseudo-resistor, where the
* coupling capacitor's charge current does not reach the hold. The follower
* gates have no filter resistor and are held at the gate.
.param held_sn1=0.76 held_sn2=0.76 held_sn3=0.76 held_sn4=0.76
.param held_sp1=0.78 held_sp2=0.78 held_sp3=0.78 held_sp4=0.78
.param held_gfp=1.07 held_gfn=1.07

* pair networks, NMOS
vhold_sn1  shold_sn1  0            {held_sn1}
rhold_sn1  shold_sn1  mhold_sn1  10k  noisy=0
lhold_sn1  mhold_sn1  xdut.xgm.sn1  30u
vhold_sn2  shold_sn2  0            {held_sn2}
rhold_sn2  shold_sn2  mhold_sn2  10k  noisy=0
lhold_sn2  mhold_sn2  xdut.xgm.sn2  30u
vhold_sn3  shold_sn3  0            {held_sn3}
rhold_sn3  shold_sn3  mhold_sn3  10k  noisy=0
lhold_sn3  mhold_sn3  xdut.xgm.sn3  30u
vhold_sn4  shold_sn4  0            {held_sn4}
rhold_sn4  shold_sn4  mhold_sn4  10k  noisy=0
lhold_sn4  mhold_sn4  xdut.xgm.sn4  30u

* pair networks, PMOS
vhold_sp1  shold_sp1  0            {held_sp1}
rhold_sp1  shold_sp1  mhold_sp1  10k  noisy=0
lhold_sp1  mhold_sp1  xdut.xgm.sp1  30u
vhold_sp2  shold_sp2  0            {held_sp2}
rhold_sp2  shold_sp2  mhold_sp2  10k  noisy=0
lhold_sp2  mhold_sp2  xdut.xgm.sp2  30u
vhold_sp3  shold_sp3  0            {held_sp3}
rhold_sp3  shold_sp3  mhold_sp3  10k  noisy=0
lhold_sp3  mhold_sp3  xdut.xgm.sp3  30u
vhold_sp4  shold_sp4  0            {held_sp4}
rhold_sp4  shold_sp4  mhold_sp4  10k  noisy=0
lhold_sp4  mhold_sp4  xdut.xgm.sp4  30u

* follower gates
vhold_gfp  shold_gfp  0            {held_gfp}
rhold_gfp  shold_gfp  mhold_gfp  3k  noisy=0
lhold_gfp  mhold_gfp  xdut.xif.gfp  4.7u
vhold_gfn  shold_gfn  0            {held_gfn}
rhold_gfn  shold_gfn  mhold_gfn  3k  noisy=0
lhold_gfn  mhold_gfn  xdut.xif.gfn  4.7u
