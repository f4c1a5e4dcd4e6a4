* Known loop for the bias bench: two transconductors, a pole and a probe with both sides loaded
* Return ratio of g2: g1 * g2 * rc * (ra || rb) / (1 + s * rc * cc), positive for negative feedback.

.param g1=1m g2=0.2m rc=10k cc={1 / (2 * 3.14159265358979 * 10k * 1k)} ra=2k rb=2k

* driving side y, gate side x
rb x 0 {rb}
gfwd c 0 x 0 {g1}
rc c 0 {rc}
cc c 0 {cc}
gret 0 y c 0 {g2}
ra y 0 {ra}

vloop x y dc 0 ac {loop_v}
iloop 0 x dc 0 ac {loop_i}
.param loop_v=1 loop_i=0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1meg
let v_re = real(v(x))
let v_im = imag(v(x))
let i_re = real(i(vloop))
let i_im = imag(i(vloop))
wrdata loop_v.txt v_re v_im i_re i_im
alterparam loop_v=0
alterparam loop_i=1
reset
ac dec 20 1 1meg
let v_re = real(v(x))
let v_im = imag(v(x))
let i_re = real(i(vloop))
let i_im = imag(i(vloop))
wrdata loop_i.txt v_re v_im i_re i_im
.endc
.end
