* halrail loop gain of the closed follower in phase B

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_bias.spice
.include ../blocks/halrail_inpair.spice
.include ../blocks/halrail_fold.spice
.include ../blocks/halrail_out.spice
.include ../blocks/halrail_load.spice
.include ../blocks/halrail_chopin.spice
.include ../blocks/halrail_chopmid.spice
.include ../blocks/halrail_phase.spice
.include logic_phase_b.sp
.include ../blocks/halrail.spice

* input at the common-mode level
vcm src 0 {vdd/2}

* chop held high, so the choppers stay in phase B
.include buffer.sp
vchop chopdrive 0 {vdd}
vclk clkdrive 0 0

* loop broken between out and inn
* vinj injects the voltage, iinj the current, and vsense reads the current
* that flows on into inn, so the loop gain is taken by double injection.
vinj brk out dc 0 ac 1
vsense brk inn dc 0
iinj 0 brk dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let supply = @vdd[dc]
let points = vector(3)
let points[0] = 0.15
let points[1] = supply / 2
let points[2] = supply - 0.15
let index = 0
while index < 3
  let level = points[index]
  let number = index + 1
  alter vcm dc = $&level
  echo "cm = $&level"

  * voltage injection, Tv = -v(out)/v(brk)
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 10g
  let tv = -v(out) / v(brk)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata loop{$&number}_voltage.txt tv_re tv_im

  * current injection, Ti = i(vinj)/i(vsense)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 10g
  let ti = i(vinj) / i(vsense)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop{$&number}_current.txt ti_re ti_im
  let index = index + 1
end

* check the phase that the switches apply
op
let applied = v(xbuf.phb)
if applied < const.supply / 2
  echo "error: the choppers are not in phase B"
  quit 1
end
.endc

.end
