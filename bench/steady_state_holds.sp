* ---------------------------------------------------------------------------
* steady_state_holds.sp   Holds on the slow nodes of the coupled gates
* ---------------------------------------------------------------------------

* Each slow node is held at held_TAG through a damped inductor, open at the
* LO, so the node keeps its own ripple. hold_scale=1e12 opens the holds. A pair network is held at both ends
* of its pseudo-resistor's inner device, on the node between the gate filter
* resistor and the pseudo-resistor and on the node between the two halves
* of the pseudo-resistor. The coupling capacitor's charge current reaches
* neither. The follower gates have no filter resistor and are held at the
* gate.
.param held_sn1=0.76 held_sn2=0.76 held_sn3=0.76 held_sn4=0.76
.param held_sp1=0.78 held_sp2=0.78 held_sp3=0.78 held_sp4=0.78
.param held_xn1=0.76 held_xn2=0.76 held_xn3=0.76 held_xn4=0.76
.param held_xp1=0.78 held_xp2=0.78 held_xp3=0.78 held_xp4=0.78
.param held_gfp=1.07 held_gfn=1.07 held_xfp=1.07 held_xfn=1.07
.param hold_scale=1

* gate starts, set to the bias points before the first pass and to the
* searched state after the search
.param ic_gn1=0.76 ic_gn2=0.76 ic_gn3=0.76 ic_gn4=0.76
.param ic_gp1=0.78 ic_gp2=0.78 ic_gp3=0.78 ic_gp4=0.78
.param ic_gfp=1.07 ic_gfn=1.07
.ic v(xdut.xgm.gn1)={ic_gn1} v(xdut.xgm.gn2)={ic_gn2} v(xdut.xgm.gn3)={ic_gn3} v(xdut.xgm.gn4)={ic_gn4}
+   v(xdut.xgm.gp1)={ic_gp1} v(xdut.xgm.gp2)={ic_gp2} v(xdut.xgm.gp3)={ic_gp3} v(xdut.xgm.gp4)={ic_gp4}
+   v(xdut.xif.gfp)={ic_gfp} v(xdut.xif.gfn)={ic_gfn}

* pair networks, NMOS
vhold_sn1  shold_sn1  0            {held_sn1}
rhold_sn1  shold_sn1  mhold_sn1  {100k*hold_scale}  noisy=0
lhold_sn1  mhold_sn1  xdut.xgm.sn1  100u
vhold_xn1  shold_xn1  0            {held_xn1}
rhold_xn1  shold_xn1  mhold_xn1  {100k*hold_scale}  noisy=0
lhold_xn1  mhold_xn1  xdut.xgm.xn1  100u
vhold_sn2  shold_sn2  0            {held_sn2}
rhold_sn2  shold_sn2  mhold_sn2  {100k*hold_scale}  noisy=0
lhold_sn2  mhold_sn2  xdut.xgm.sn2  100u
vhold_xn2  shold_xn2  0            {held_xn2}
rhold_xn2  shold_xn2  mhold_xn2  {100k*hold_scale}  noisy=0
lhold_xn2  mhold_xn2  xdut.xgm.xn2  100u
vhold_sn3  shold_sn3  0            {held_sn3}
rhold_sn3  shold_sn3  mhold_sn3  {100k*hold_scale}  noisy=0
lhold_sn3  mhold_sn3  xdut.xgm.sn3  100u
vhold_xn3  shold_xn3  0            {held_xn3}
rhold_xn3  shold_xn3  mhold_xn3  {100k*hold_scale}  noisy=0
lhold_xn3  mhold_xn3  xdut.xgm.xn3  100u
vhold_sn4  shold_sn4  0            {held_sn4}
rhold_sn4  shold_sn4  mhold_sn4  {100k*hold_scale}  noisy=0
lhold_sn4  mhold_sn4  xdut.xgm.sn4  100u
vhold_xn4  shold_xn4  0            {held_xn4}
rhold_xn4  shold_xn4  mhold_xn4  {100k*hold_scale}  noisy=0
lhold_xn4  mhold_xn4  xdut.xgm.xn4  100u

* pair networks, PMOS
vhold_sp1  shold_sp1  0            {held_sp1}
rhold_sp1  shold_sp1  mhold_sp1  {100k*hold_scale}  noisy=0
lhold_sp1  mhold_sp1  xdut.xgm.sp1  100u
vhold_xp1  shold_xp1  0            {held_xp1}
rhold_xp1  shold_xp1  mhold_xp1  {100k*hold_scale}  noisy=0
lhold_xp1  mhold_xp1  xdut.xgm.xp1  100u
vhold_sp2  shold_sp2  0            {held_sp2}
rhold_sp2  shold_sp2  mhold_sp2  {100k*hold_scale}  noisy=0
lhold_sp2  mhold_sp2  xdut.xgm.sp2  100u
vhold_xp2  shold_xp2  0            {held_xp2}
rhold_xp2  shold_xp2  mhold_xp2  {100k*hold_scale}  noisy=0
lhold_xp2  mhold_xp2  xdut.xgm.xp2  100u
vhold_sp3  shold_sp3  0            {held_sp3}
rhold_sp3  shold_sp3  mhold_sp3  {100k*hold_scale}  noisy=0
lhold_sp3  mhold_sp3  xdut.xgm.sp3  100u
vhold_xp3  shold_xp3  0            {held_xp3}
rhold_xp3  shold_xp3  mhold_xp3  {100k*hold_scale}  noisy=0
lhold_xp3  mhold_xp3  xdut.xgm.xp3  100u
vhold_sp4  shold_sp4  0            {held_sp4}
rhold_sp4  shold_sp4  mhold_sp4  {100k*hold_scale}  noisy=0
lhold_sp4  mhold_sp4  xdut.xgm.sp4  100u
vhold_xp4  shold_xp4  0            {held_xp4}
rhold_xp4  shold_xp4  mhold_xp4  {100k*hold_scale}  noisy=0
lhold_xp4  mhold_xp4  xdut.xgm.xp4  100u

* follower gates, 2 pF
vhold_gfp  shold_gfp  0            {held_gfp}
rhold_gfp  shold_gfp  mhold_gfp  {1k*hold_scale}  noisy=0
lhold_gfp  mhold_gfp  xdut.xif.gfp  1.5u
vhold_xfp  shold_xfp  0            {held_xfp}
rhold_xfp  shold_xfp  mhold_xfp  {100k*hold_scale}  noisy=0
lhold_xfp  mhold_xfp  xdut.xif.xfp  100u
vhold_gfn  shold_gfn  0            {held_gfn}
rhold_gfn  shold_gfn  mhold_gfn  {1k*hold_scale}  noisy=0
lhold_gfn  mhold_gfn  xdut.xif.gfn  1.5u
vhold_xfn  shold_xfn  0            {held_xfn}
rhold_xfn  shold_xfn  mhold_xfn  {100k*hold_scale}  noisy=0
lhold_xfn  mhold_xfn  xdut.xif.xfn  100u
