* hoypix behavioural model
* The defaults are the fit at tt from the model bench (amplifier, shaper and
* comparators alone on the extracted core, commit fe554b1); the bench passes
* each corner's own fit.
.subckt hoypix_model in tp vthl vthh comp_lo comp_hi vdd vss
+ gain_csa=3.901e13 tau_rise=19.2n tau_input=3.347n tau_fall=75.65n
+ gain_shaper=0.3673u tau_zero=3.675e4 tau_shaper=25.59n tau_third=4.83n tau_amp=25.59n
+ vbl=0.6531 swing=0.8469 hold_rate=4.27e4 hold_width=40m
+ offset_lo=9.083m offset_hi=1.686m step_lo=1.982m step_hi=1.649m code_lo=8 code_hi=8
+ hysteresis=27.74m width=0.88m delay=51.33n ctp=9f
* test pulse
Ctp tp in {ctp}

* signal chain
Namp in shp vss amp
.model amp hoypix_amp gain_csa={gain_csa} tau_rise={tau_rise} tau_input={tau_input} tau_fall={tau_fall}
+ gain_shaper={gain_shaper} tau_zero={tau_zero} tau_shaper={tau_shaper}
+ tau_third={tau_third} tau_amp={tau_amp} vbl={vbl} swing={swing} hold_rate={hold_rate} hold_width={hold_width}

* comparators, each trim code moving its trip by one step from code 8
Nlo shp vthl comp_lo vdd vss lower
.model lower hoypix_comparator offset={offset_lo + step_lo * (code_lo - 8)}
+ hysteresis={hysteresis} width={width} delay={delay}
Nhi shp vthh comp_hi vdd vss upper
.model upper hoypix_comparator offset={offset_hi + step_hi * (code_hi - 8)}
+ hysteresis=0 width={width} delay={delay}
.ends hoypix_model
