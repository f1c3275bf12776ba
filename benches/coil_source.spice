* ============================================================================
* coil_source.spice  secondary coil with tuning and a level loop
* ============================================================================

* The level loop stands for the primary side's power control and exists in
* testbenches only. A peak detector on the terminals feeds a proportional and
* integral control of the EMF amplitude, whose zero at 0.5 us cancels the
* output filter's pole; after tfreeze the amplitude is held. With lowpd=1
* the loop also runs from tpd to trelease, so the terminals sit at vpk on the
* passive path, and the EMF steps back to the held active amplitude at
* trelease.

.subckt coil_source OUT1 OUT2 params: vpk=3.0 emf0=1.0 tfreeze=1 gain=1 lowpd=0 tpd=1 trelease=1
* cin is the rectifier's input capacitance at the carrier, rect bench at tt
.param f0=13.56meg rs=5 lcoil=1.5u qcoil=30 cin=10p
.param omega={6.283185307179586*f0}
.param rcoil={omega*lcoil/qcoil} c2={1/(omega**2*lcoil)-cin}
.param ki={6e5*gain} kp={0.3*gain} cenv=1p rleak=10meg droop={0.5/(f0*rleak*cenv)}

* peak detector and level control
gpeak    0 env cur='1m*max(abs(v(OUT1,OUT2))-v(env),0)'
cenv     env 0 {cenv}
renv     env 0 {rleak}
berror   error 0 v='({vpk}*(1-{droop})-v(env))*((time<{tfreeze})+{lowpd}*(time>{tpd})*(time<{trelease}))'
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
.ends coil_source
