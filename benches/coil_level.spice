* ============================================================================
* coil_level.spice  secondary coil with a fast level loop
* ============================================================================

* The level loop stands for the primary side's power control and exists in
* testbenches only. It starts at the steady state and settles within the
* search's wait, where the loop of coil_source holds an overshoot for
* microseconds. The terminal peak of each half cycle is caught and held
* until the next one, and a proportional and integral control of the EMF
* amplitude acts on it. The zero at kp/ki cancels the output filter's pole.
* After tfreeze the amplitude is held. With lowpd=1 the loop also runs from
* tpd to trelease, so the terminals sit at vpk on the passive path, and the
* EMF steps back to the held active amplitude at trelease.

.subckt coil_level OUT1 OUT2 params: vpk=3.0 tfreeze=1 gain=3 lowpd=0 tpd=1 trelease=1 rin=560
* cin, rin and shape describe the rectifier at the carrier (rect bench at
* tt, 3.0 V peak, schematic, 1 kOhm load): input capacitance, input
* resistance, and the fundamental of the terminal voltage over its peak.
* rin sets only the start, so a bench at another load gives its own.
.param f0=13.56meg rs=5 lcoil=1.5u qcoil=30 cin=10p shape=1.08
.param omega={6.283185307179586*f0}
.param rcoil={omega*lcoil/qcoil} c2={1/(omega**2*lcoil)-cin}
.param ki={6e5*gain} kp={0.3*gain}

* EMF amplitude at the start, from the tuned tank into rin
.param rseries={rs+rcoil} reactance={omega*lcoil}
.param amp0={vpk*shape*sqrt((rseries/rin)**2+(reactance/rin+rseries/reactance)**2)}
.ic v(amp)={amp0} v(hold)={amp0} v(env)={vpk} v(pk)=0

* peak of each half cycle, held until the next
* pk follows the terminal peak and is cleared near each zero crossing. env
* copies pk on the falling side, between 0.6 and 0.3 of vpk, so it holds the
* last peak exactly with no droop, and the loop sees no ripple. pk charges
* in 10 ps, because a late turn-on leaves a spike of 1 to 2 ns on the peak
* that the measurement reads and a 1 ns detector misses.
gpeak    0 pk  cur='100m*max(abs(v(OUT1,OUT2))-v(pk),0) - 1m*v(pk)*(abs(v(OUT1,OUT2)) < 0.25*{vpk})'
cpeak    pk  0 1p
gcopy    0 env cur='5m*(v(pk)-v(env))*(abs(v(OUT1,OUT2)) < 0.6*{vpk})*(abs(v(OUT1,OUT2)) > 0.3*{vpk})*(v(pk) > 0.8*{vpk})'
cenv     env 0 1p
renv     env 0 1e12

* level control
berror   error 0 v='({vpk}-v(env))*((time<{tfreeze})+{lowpd}*(time>{tpd})*(time<{trelease}))'
* The amplitude is clamped at zero, and the integrator stops there, so an
* overshoot cannot wind it through zero to a growing negative amplitude.
* A disturbed start then fails the level check instead of running away.
gloop    0 amp cur='{ki}*(v(amp) > 0 ? v(error) : max(v(error), 0))'
camp     amp 0 1
ramp     amp 0 1e12
ghold    0 hold cur='1e9*(v(amp)-v(hold))*(time<{tpd})'
chold    hold 0 1
rhold    hold 0 1e12

* EMF behind the source impedance and coil
bemf     e1 OUT2 v='max({lowpd}*(time>{trelease})*v(hold)+(1-{lowpd}*(time>{trelease}))*(v(amp)+{kp}*v(error)), 0)*sin(2*pi*{f0}*time)'
rs       e1 n1 {rs}
rcoil    n1 n2 {rcoil}
lcoil    n2 OUT1 {lcoil}
c2       OUT1 OUT2 {c2}
rfloat1  OUT1 0 100meg
rfloat2  OUT2 0 100meg
.ends coil_level
