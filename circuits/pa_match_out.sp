.subckt pa_match_out out vdd vs rfout gnd

* SENSE
xrsense vdd vs gnd rppd w=84u l=1.346u b=0 ; 5 ohm: 0.135 V at 27 mA, headroom at 3.0 V against Q3's peak at 3.6 V
xcvs vs gnd cap_cmim w=60u l=60u ; 5.4 pF: supply resonance damped by the sense

* L-MATCH
xlshunt vs out pa_coil l=0.33n ; resonates the 100 fF top collector
xcser out rfout cap_cmim w=25u l=25u ; 0.94 pF DC block, 48 ohm in parallel form
Cwire out gnd 10f ; wire estimate

.ends pa_match_out
