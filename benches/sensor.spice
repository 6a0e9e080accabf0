* sensor model
.subckt sensor det pad hv vss ileak=10n

* diode capacitance
Csen det vss 200f

* leakage with shot noise
* hv is the sensor bias. It sits well above the input, so the PNP never saturates.
* The leakage is the collector current of a PNP, whose collector noise is 2qI. Its base
* comes from a replica through a 1 s filter, so neither the replica nor the base current
* adds noise of its own.
Iref ref vss {ileak}
Qref ref ref hv leak_pnp
Rflt ref base 1meg
Cflt base hv 1u
Qleak det base hv leak_pnp
.model leak_pnp pnp is=1e-16 bf=1000 kf=0

* bump
Rbump det pad 2
Cbump pad vss 10f
.ends sensor
