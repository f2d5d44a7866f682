.subckt pa_ctrl en mode vdd gnd on on_b hi hi_b wake ready_b preset

* INPUT

* enable pull-down and keeper
* The long device always pulls an open en low, also from a charged start; it draws about 1 uA while en is driven high.
* The keeper only holds en low once the input inverter has switched, so it adds hysteresis and no high-state current.
xmpulldown en vdd gnd gnd sg13_hv_nmos w=0.3u l=150u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u ; 150u long: about 1 uA at 3.6 V
xmkeeper en en_b gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u ; 2u long: under 0.1 V drop across 1 kohm

* input inverter
xminput_p en_b en vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u ; drives 21u of gates
xminput_n en_b en gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.96u pd=3.96u ; half of pmos

* internal enable
xmenable_p enable en_b vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.88p ad=2.88p ps=12.96u pd=12.96u ; fan-out to three gates and RC
xmenable_n enable en_b gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u ; half of pmos

* ENABLE OUTPUTS

* on driver
xmon_p on en_b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 0.3 pF under 2 ns
xmon_n on en_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; 0.3 pF under 2 ns

* on_b driver
xmon_b_p on_b enable vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 0.3 pF under 2 ns
xmon_b_n on_b enable gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; 0.3 pF under 2 ns

* MODE OUTPUTS

* mode gate
* The enable nmos closes the series chain, so a floating mode pin finds no path to gnd in power-down.
xmhi_b_p_mode hi_b mode vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 0.3 pF plus hi driver
xmhi_b_p_enable hi_b enable vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 0.3 pF plus hi driver
xmhi_b_n_mode hi_b mode hi_series gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; twice 4u for two in series
xmhi_b_n_enable hi_series enable gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; twice 4u for two in series

* hi driver
xmhi_p hi hi_b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 0.3 pF under 2 ns
xmhi_n hi hi_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; 0.3 pF under 2 ns

* WAKE PULSE

* enable delay
xrdelay enable delay gnd rppd w=0.5u l=46u b=0 ; 92 squares: 24 kohm
xcdelay delay gnd cap_cmim w=20u l=20u ; 0.6 pF: 14 ns RC

* delay inverter
xmdelay_p delay_b delay vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; small: slow input crowbar
xmdelay_n delay_b delay gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u ; threshold near mid-rail

* pulse gate
xmwake_b_p_enable wake_b enable vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; drives 18u of gates
xmwake_b_p_delay wake_b delay_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; drives 18u of gates
xmwake_b_n_enable wake_b enable wake_series gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; twice 2u for two in series
xmwake_b_n_delay wake_series delay_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; twice 2u for two in series

* wake driver
* Two 6 um fingers, with junctions by the same rule as the wide devices of pa_bias.
xmwake_p wake wake_b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=5.76p ad=2.28p ps=25.92u pd=12.76u ; 0.5 pF under 2 ns
xmwake_n wake wake_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.88p ad=2.88p ps=12.96u pd=12.96u ; 0.5 pF under 2 ns

* READY
* The wake pulse ramps the ladder and precharges the driver with the stack held off.
* ready_b releases them when it ends, and the preset pulse then sets the follower gate.
xmready_p ready delay_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; drives the ready_b driver and the second delay
xmready_n ready delay_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; half of pmos
xmready_b_p ready_b ready vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; the header gate RC and two holds
xmready_b_n ready_b ready gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; half of pmos

* PRESET PULSE

* ready delay
xrready_delay ready ready_delay gnd rppd w=0.5u l=46u b=0 ; 24 kohm, as the enable delay
xcready_delay ready_delay gnd cap_cmim w=20u l=20u ; 0.6 pF: 14 ns RC

* delay inverter
xmready_delay_p ready_delay_b ready_delay vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; small: slow input crowbar
xmready_delay_n ready_delay_b ready_delay gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u ; threshold near mid-rail

* pulse gate
xmpreset_b_p_ready preset_b ready vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; drives 20 um of gates
xmpreset_b_p_delay preset_b ready_delay_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; drives 20 um of gates
xmpreset_b_n_ready preset_b ready preset_series gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; twice 2u for two in series
xmpreset_b_n_delay preset_series ready_delay_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; twice 2u for two in series

* preset driver
xmpreset_p preset preset_b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=5.76p ad=2.28p ps=25.92u pd=12.76u ; 0.5 pF under 2 ns
xmpreset_n preset preset_b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.88p ad=2.88p ps=12.96u pd=12.96u

.ends pa_ctrl
