* halrail loop gain and gate pole against common mode

vcm src 0 {vdd/2}

* loop broken between out and inn, as in the double-injection method
vinj brk out dc 0 ac 1
vsense brk inn dc 0
iinj 0 brk dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* seven common-mode points, the rails first
let supply = @vdd[dc]
let points = vector(7)
let points[0] = 0.15
let points[1] = 0.3
let points[2] = 0.45
let points[3] = supply / 2
let points[4] = supply - 0.45
let points[5] = supply - 0.3
let points[6] = supply - 0.15
let index = 0
while index < 7
  let level = points[index]
  let number = index + 1
  alter vcm dc = $&level
  echo "point $&number at $&level V"

  * voltage injection, with the gate's own transfer to cs
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 10g
  let tv = -v(out) / v(brk)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata loop{$&number}_voltage.txt tv_re tv_im
  let gate = v(cs) / v(out)
  let gate_re = real(gate)
  let gate_im = imag(gate)
  wrdata gate{$&number}.txt gate_re gate_im

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 10g
  let ti = i(vinj) / i(vsense)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop{$&number}_current.txt ti_re ti_im
  let index = index + 1
end
.endc
