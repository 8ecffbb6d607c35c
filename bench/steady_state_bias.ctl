* ---------------------------------------------------------------------------
* steady_state_bias.ctl   Holds and gate starts at the bias points
* ---------------------------------------------------------------------------

* bias points, LO idle
op
let bias_n = v(xdut.vgn)
let bias_p = v(xdut.vgp)
let bias_f = v(xdut.vbg)
foreach tag sn1 sn2 sn3 sn4 xn1 xn2 xn3 xn4
  alterparam held_$tag = $&bias_n
end
foreach tag sp1 sp2 sp3 sp4 xp1 xp2 xp3 xp4
  alterparam held_$tag = $&bias_p
end
foreach tag gfp gfn xfp xfn
  alterparam held_$tag = $&bias_f
end
foreach tag gn1 gn2 gn3 gn4
  alterparam ic_$tag = $&bias_n
end
foreach tag gp1 gp2 gp3 gp4
  alterparam ic_$tag = $&bias_p
end
foreach tag gfp gfn
  alterparam ic_$tag = $&bias_f
end
reset
