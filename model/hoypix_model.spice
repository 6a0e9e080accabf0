* hoypix behavioural model
* The defaults are the fit at tt from the model bench (amplifier, shaper and
* comparators alone on the extracted core, commit f456a60); the bench passes
* each corner's own fit.
.subckt hoypix_model in tp vthl vthh comp_lo comp_hi vdd vss
+ gain_csa=3.901e13 tau_rise=19.2n tau_input=3.347n tau_fall=75.65n
+ gain_shaper=0.3272u tau_zero=1.891u tau_shaper=4.990n tau_third=36.16n tau_amp=4.990n
+ vbl=0.6531 swing=0.8469 hold_rate=4.27e4 hold_width=40m
+ out_cap=125.3f follower_bias=0.5206u follower_slope=44.69m
+ input_cap=32.04f input_at=-65.22m input_below=0.1567 input_above=0.1264
+ offset_lo=9.083m offset_hi=1.686m step_lo=1.982m step_hi=1.649m code_lo=8 code_hi=8
+ hysteresis=27.74m width=0.88m delay=51.33n ctp=9f
* test pulse
Ctp tp in {ctp}

* signal chain
Namp in shp vss amp
.model amp hoypix_amp gain_csa={gain_csa} tau_rise={tau_rise} tau_input={tau_input} tau_fall={tau_fall}
+ gain_shaper={gain_shaper} tau_zero={tau_zero} tau_shaper={tau_shaper}
+ tau_third={tau_third} tau_amp={tau_amp} vbl={vbl} swing={swing} hold_rate={hold_rate} hold_width={hold_width}
+ out_cap={out_cap} follower_bias={follower_bias} follower_slope={follower_slope}

* comparators, each trim code moving its trip by one step from code 8
Nlo shp vthl comp_lo vdd vss lower
.model lower hoypix_comparator offset={offset_lo + step_lo * (code_lo - 8)}
+ hysteresis={hysteresis} width={width} delay={delay}
+ input_cap={input_cap} input_at={input_at} input_below={input_below} input_above={input_above}
Nhi shp vthh comp_hi vdd vss upper
.model upper hoypix_comparator offset={offset_hi + step_hi * (code_hi - 8)}
+ hysteresis=0 width={width} delay={delay}
+ input_cap={input_cap} input_at={input_at} input_below={input_below} input_above={input_above}
.ends hoypix_model
