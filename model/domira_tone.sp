domira gain of four steady tones for the model comparison

* ------------------------------------------------------------------
* domira_tone.sp : held-out tones for the model comparison
* ------------------------------------------------------------------

* low_dbm and high_dbm are set by the model bench ahead of this body.
.include $ROOT/spice/domira_analog.spice

.param band_dbm = -30
.param settle   = 15n
.param cycles   = 50
.param edge     = 1n

* band edges small-signal, then the centre below and above P1dB
.param frequency_1 = 2.40g
.param frequency_2 = 2.48g
.param frequency_3 = 2.44g
.param frequency_4 = 2.44g
.param level_1     = {band_dbm}
.param level_2     = {band_dbm}
.param level_3     = {low_dbm}
.param level_4     = {high_dbm}

* Each tone rises over one edge, settles, holds its window of whole
* cycles and falls over one edge before the next one rises.
.param from_1 = {settle}
.param to_1   = {from_1 + cycles/frequency_1}
.param from_2 = {to_1 + 2*edge + settle}
.param to_2   = {from_2 + cycles/frequency_2}
.param from_3 = {to_2 + 2*edge + settle}
.param to_3   = {from_3 + cycles/frequency_3}
.param from_4 = {to_3 + 2*edge + settle}
.param to_4   = {from_4 + cycles/frequency_4}

.csparam frequency_1_hz = {frequency_1}
.csparam frequency_2_hz = {frequency_2}
.csparam frequency_3_hz = {frequency_3}
.csparam frequency_4_hz = {frequency_4}
.csparam level_1_dbm    = {level_1}
.csparam level_2_dbm    = {level_2}
.csparam level_3_dbm    = {level_3}
.csparam level_4_dbm    = {level_4}
.csparam from_1_s       = {from_1}
.csparam from_2_s       = {from_2}
.csparam from_3_s       = {from_3}
.csparam from_4_s       = {from_4}
.csparam to_1_s         = {to_1}
.csparam to_2_s         = {to_2}
.csparam to_3_s         = {to_3}
.csparam to_4_s         = {to_4}
.csparam stop_s         = {to_4 + edge}
.csparam max_step       = {1/(40*frequency_2)}

* ------------------------------------------------------------------
* Supply, controls and tones
* ------------------------------------------------------------------

vdd     vdd    0  {vdd}
ven     en_src 0  {vdd}
ren     en_src en 100
vbyp    byp    0  0

* open-circuit amplitudes for the available power into 50 ohm
.param amplitude_1 = {sqrt(8*50*1m*pwr(10, level_1/10))}
.param amplitude_2 = {sqrt(8*50*1m*pwr(10, level_2/10))}
.param amplitude_3 = {sqrt(8*50*1m*pwr(10, level_3/10))}
.param amplitude_4 = {sqrt(8*50*1m*pwr(10, level_4/10))}

venvelope_1 envelope_1 0 pwl(0 0 {edge} 1 {to_1} 1 {to_1 + edge} 0)
venvelope_2 envelope_2 0 pwl(0 0 {to_1 + edge} 0 {to_1 + 2*edge} 1 {to_2} 1 {to_2 + edge} 0)
venvelope_3 envelope_3 0 pwl(0 0 {to_2 + edge} 0 {to_2 + 2*edge} 1 {to_3} 1 {to_3 + edge} 0)
venvelope_4 envelope_4 0 pwl(0 0 {to_3 + edge} 0 {to_3 + 2*edge} 1 {to_4} 1 {to_4 + edge} 0)

btone    tone_source 0 v = amplitude_1 * v(envelope_1) * sin(2 * 3.14159265358979 * frequency_1 * time)
+                        + amplitude_2 * v(envelope_2) * sin(2 * 3.14159265358979 * frequency_2 * time)
+                        + amplitude_3 * v(envelope_3) * sin(2 * 3.14159265358979 * frequency_3 * time)
+                        + amplitude_4 * v(envelope_4) * sin(2 * 3.14159265358979 * frequency_4 * time)
rsource  tone_source rf_in 50
cpad_in  rf_in  0 100f
xdut     vdd 0 rf_in rf_out en byp power_good domira_analog
cpad_out rf_out 0 100f
rload    rf_out 0 50

* ------------------------------------------------------------------
* Run and record
* ------------------------------------------------------------------

.control
save v(tone_source) v(rf_out)
tran $&max_step $&stop_s 0 $&max_step

echo "tone_1 $&frequency_1_hz $&level_1_dbm $&from_1_s $&to_1_s" > tones.cfg
echo "tone_2 $&frequency_2_hz $&level_2_dbm $&from_2_s $&to_2_s" >> tones.cfg
echo "tone_3 $&frequency_3_hz $&level_3_dbm $&from_3_s $&to_3_s" >> tones.cfg
echo "tone_4 $&frequency_4_hz $&level_4_dbm $&from_4_s $&to_4_s" >> tones.cfg
set wr_singlescale
set wr_vecnames
wrdata tones.dat v(tone_source) v(rf_out)
.endc

.end
