domira gain of a 2.44 GHz tone after a sequenced wake-up

* ------------------------------------------------------------------
* function.sp : transducer gain after the sequencer raises READY
* ------------------------------------------------------------------

.include $ROOT/spice/domira.spice
.include $ROOT/spice/domira_sequencer_cosim.spice

.param vdd          = 1.8
.param clock_period = 31.25n
.param edge         = 200p
.param enable_at    = 200n
.param frequency    = 2.44g
.param input_dbm    = -40
.param cycles       = 244
.param settle_after = 250n

* The window opens 1 us after EN, when the supply current must already be
* within 2% of final, and the tone starts one window length before it.
* READY must rise at least settle_after ahead of the window. It comes 620
* to 650 ns after EN, because the count starts once POWER_GOOD is high.
.param window       = {cycles/frequency}
.param window_at    = {enable_at + 1u}
.param tone_at      = {window_at - window}

.csparam frequency_hz   = {frequency}
.csparam window_from    = {window_at}
.csparam window_to      = {window_at + window}
.csparam window_s       = {window}
.csparam latest_ready   = {window_at - settle_after}
* 40 steps a cycle, within 0.01 dB of 80
.csparam max_step       = {1/(40*frequency)}
.csparam half_supply    = {vdd/2}

* ------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------

vsupply supply 0 {vdd}

venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd})
renable enable_source en 50

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* Tone, terminations and READY load
* ------------------------------------------------------------------

* open-circuit amplitude for the available power into 50 ohm
vtone tone_source 0 sin(0 {sqrt(8*50*1m*pwr(10, input_dbm/10))} {frequency} {tone_at})
rsource tone_source rf_in 50
cpad_in  rf_in 0 100f
rload    rf_out 0 50
cpad_out rf_out 0 100f
cready   ready 0 5f

xdut supply 0 rf_in rf_out en clk ready domira

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------

.control
save v(tone_source) v(rf_out) v(ready)
tran $&max_step $&window_to 0 $&max_step

* fundamental by quadrature over the window
let phase = 2*pi*frequency_hz*time
let source_cos = v(tone_source)*cos(phase)
let source_sin = v(tone_source)*sin(phase)
let output_cos = v(rf_out)*cos(phase)
let output_sin = v(rf_out)*sin(phase)
meas tran source_i integ source_cos from=$&window_from to=$&window_to
meas tran source_q integ source_sin from=$&window_from to=$&window_to
meas tran output_i integ output_cos from=$&window_from to=$&window_to
meas tran output_q integ output_sin from=$&window_from to=$&window_to
meas tran ready_rise when v(ready)=$&half_supply rise=1

let source_amplitude = 2*sqrt(source_i^2 + source_q^2)/window_s
let output_amplitude = 2*sqrt(output_i^2 + output_q^2)/window_s
let available_power = source_amplitude^2/(8*50)
let output_power = output_amplitude^2/(2*50)
let gain_db = 10*log10(output_power/available_power)

* A late READY leaves the node unsettled in the window, so no gain is given.
if ready_rise < latest_ready
  print gain_db
else
  echo "gain_db = failed"
end
.endc

.end
