domira gain of a steady 2.44 GHz tone on the enabled amplifier

* ------------------------------------------------------------------
* domira_tone.sp : one-level tone for the model comparison
* ------------------------------------------------------------------

* input_dbm is set by the model bench ahead of this body.
.include $ROOT/spice/domira_analog.spice

.param frequency = 2.44g
.param settle    = 15n
.param cycles    = 100
.param window    = {cycles/frequency}

.csparam frequency_hz = {frequency}
.csparam window_from  = {settle}
.csparam window_to    = {settle + window}
.csparam window_s     = {window}
.csparam max_step     = {1/(40*frequency)}

* ------------------------------------------------------------------
* Supply, controls and tone
* ------------------------------------------------------------------

vdd     vdd    0  {vdd}
ven     en_src 0  {vdd}
ren     en_src en 100
vbyp    byp    0  0

vtone    tone_source 0 sin(0 {sqrt(8*50*1m*pwr(10, input_dbm/10))} {frequency} 0)
rsource  tone_source rf_in 50
cpad_in  rf_in  0 100f
xdut     vdd 0 rf_in rf_out en byp power_good domira_analog
cpad_out rf_out 0 100f
rload    rf_out 0 50

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------

.control
save v(tone_source) v(rf_out)
tran $&max_step $&window_to 0 $&max_step

let phase = 2*pi*frequency_hz*time
let source_cos = v(tone_source)*cos(phase)
let source_sin = v(tone_source)*sin(phase)
let output_cos = v(rf_out)*cos(phase)
let output_sin = v(rf_out)*sin(phase)
meas tran source_i integ source_cos from=$&window_from to=$&window_to
meas tran source_q integ source_sin from=$&window_from to=$&window_to
meas tran output_i integ output_cos from=$&window_from to=$&window_to
meas tran output_q integ output_sin from=$&window_from to=$&window_to

let source_amplitude = 2*sqrt(source_i^2 + source_q^2)/window_s
let output_amplitude = 2*sqrt(output_i^2 + output_q^2)/window_s
let tone_gain_db = 20*log10(2*output_amplitude/source_amplitude)
print tone_gain_db
.endc

.end
