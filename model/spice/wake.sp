* halrail wake-up at mid-supply and at the range ends

* en falls at 1 us and rises at 6 us, with 50 ns edges
vin src 0 {vdd/2}
vdrive drive 0 pwl(0 {vdd} 1u {vdd} 1.05u 0 6u 0 6.05u {vdd})
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* mid-supply first, which the fit takes, then the range ends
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
  echo "wake-up $&number at $&level V"
  tran 5n 12u 0 5n
  linearize v(out) v(cs)
  wrdata wake{$&number}.txt v(out) v(cs)
  let index = index + 1
end
.endc
