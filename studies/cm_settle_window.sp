* output common mode, first entry and last exit of a 20 mV window
* ============================================================================
* cm_settle_window.sp    First entry against final settling, ringing waveform
* ============================================================================
.options num_threads=1
.param target = 0.75
.param tcross = 200n
.param ring   = 0.16646
.param tau    = 2.35u
.param fring  = 1meg

* ramp from 0 V to the target at 200 ns, then a decaying 1 MHz ring
* sized for a 150 mV first overshoot
bout  out 0 v = time < tcross ? target*time/tcross
+              : target + ring*exp(-(time-tcross)/tau)*sin(2*pi*fring*(time-tcross))
bdev  dev 0 v = v(out) - target
berr  err 0 v = abs(v(dev))

.control
tran 1n 8u 0 1n
meas tran overshoot max v(dev)
meas tran first_in  when v(err)=0.02 fall=1
meas tran last_out  when v(err)=0.02 cross=last

* scan of every time point outside the window, as a check on cross=last
let outside = v(err) gt 0.02
let scan_out = vecmax(time*outside)

let overshoot_mv = 1e3*overshoot
let first_in_ns  = 1e9*first_in
let last_out_ns  = 1e9*last_out
let scan_out_ns  = 1e9*scan_out
echo RESULT overshoot_mv $&overshoot_mv
echo RESULT first_in_ns  $&first_in_ns
echo RESULT last_out_ns  $&last_out_ns
echo RESULT scan_out_ns  $&scan_out_ns
quit
.endc
.end
