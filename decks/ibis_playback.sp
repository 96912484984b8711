* $model $column, $what
* Vcc of the column, the reference of Pullup and POWER Clamp
vvcc vcc 0 $vcc

* switching coefficients
vku ku 0 $ku
vkd kd 0 $kd

* I-V tables, current into the pin
bpullup pad 0 i = v(ku) * pwl($below_vcc, $pullup)
bpulldown pad 0 i = v(kd) * pwl($pin, $pulldown)
bgndclamp pad 0 i = pwl($pin, $gnd_clamp)
bpowerclamp pad 0 i = pwl($below_vcc, $power_clamp)
ccomp pad 0 $c_comp

* Newton's first step sees Ku and Kd at 0, and a pad with flat clamp rows then has no
* conductance, so a 1 Tohm shunt keeps the matrix regular; it draws 3.6 pA at 3.6 V
rshunt pad 0 1e12

* load
$load
.end
