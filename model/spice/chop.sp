* halrail chopped ripple at mid-supply and at the range ends

* 400 kHz clock with rising edges at 1.25 us + n 2.5 us, chop rising at 2 us
vin src 0 {vdd/2}
vclk clkdrive 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
vchop chopdrive 0 pwl(0 0 2u 0 2.005u {vdd})
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* mid-supply first, which the fit takes, then the range ends
* The step is held to 5 ns, short against the switches' kicks of tens of ns.
* With a 2 ns step the logic lost its phase changes after a few clocks.
let supply = @vdd[dc]
let levels = vector(3)
let levels[0] = supply / 2
let levels[1] = 0.15
let levels[2] = supply - 0.15
let index = 0
while index < 3
  let level = levels[index]
  let number = index + 1
  alter vin dc = $&level
  echo "chopped run $&number at $&level V"
  tran 5n 19u 0 5n
  linearize v(cs) v(ph)
  wrdata chop{$&number}.txt v(cs) v(ph)
  let index = index + 1
end
.endc
