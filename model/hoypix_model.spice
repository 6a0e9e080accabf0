* hoypix behavioural model
.subckt hoypix_model in tp vthl vthh comp_lo comp_hi vdd vss
+ gain_csa=25e12 tau_rise=5n tau_input=2n tau_fall=70n gain_shaper=0.19u tau_zero=70n
+ tau_shaper=17n tau_third=10n tau_amp=5n vbl=0.65 swing=0.85 hold_rate=2e4 hold_width=20m
+ offset_lo=0 offset_hi=0 step_lo=1.5m step_hi=1.5m code_lo=8 code_hi=8
+ hysteresis=7m width=0.5m delay=5n ctp=9f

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
