Micora bias start-up with the filter's bias load
.param tramp=1u

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgnd vss 0 0
vtune vtune 0 1.15

xbias vss vbn vbs vbnc vbp vbpc vcm vpre vdd vss bias

* the filter's bias load, 120 units with their outputs held by their own CMFB
xload vcm vcm outp outn outp outn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=120

.tran 10n {tramp+40u} 0 50n

.control
set num_threads=1
run

* end of the supply ramp, the first point at the final supply
let vdd_final = v(vdd)[length(v(vdd))-1]
let ramp_done = v(vdd) ge 0.999999*vdd_final
let ramp_end = vecmin(time + 1 - ramp_done)

* last time any line sits outside 1% of its final value
let last_out = ramp_end
foreach line vbn vbs vbnc vbp vbpc vcm
  let wave = v($line)
  let final = wave[length(wave)-1]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let line_last = vecmax(outside*time)
  if line_last gt last_out
    let last_out = line_last
  end
end

let start_us = (last_out - ramp_end)*1e6
echo "start_us = $&start_us"
.endc
.end
