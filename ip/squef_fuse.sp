* SQUEF fuse state

.subckt squef_fuse A B r=100 rblow=100 rstrip=38.19
.param rintact={r-rstrip} rblown={rblow-rstrip}

* state resistor
Bstate A B I=V(A,B)/({rintact}+V(open)*({rblown}-{rintact}))

* current in mA
Bsense imon 0 V=1000*V(A,B)/({rintact}+V(open)*({rblown}-{rintact}))

* over-current flag
* Every switching function is a tanh step, because corners in min and max stopped whole-macro runs
* with 'timestep too small' at the moment of a blow.
Bover over 0 V=0.5*(1+tanh((abs(V(imon))-18)/0.1))

* blow timer
* It stands for the strip heating up to rupture. Its 100 ns is near the strip's thermal time
* constant, 0.16 um of poly over 0.4 um of field oxide (the kit's layer thicknesses) giving about
* 80 ns. It ramps to 1 V in 100 ns while the flag is set and discharges in about 1 ns once it clears,
* unless a blow has started. The charge stops near 1.5 V so that the node stays defined in DC, and
* the discharge term is bounded by a tanh, because gmin stepping once drove the node far enough to
* overflow it.
Ctimer timer 0 1p
Rtimer timer 0 1T
Bfull full 0 V=0.5*(1+tanh((V(timer)-1.5)/0.05))
Btimer 0 timer I=1p*(1e7*V(over)*(1-V(full))-2e9*(1-V(over))*(1-V(started))*tanh(V(timer)/2))

* blown state
* Once the timer reaches 1 V the state charges to 1.2 V in about 12 ns. The added resistance grows
* by a factor e every 0.5 ns, so the current falls from 90% to 10% in 2.2 to 2.6 ns in the blow
* bench. The link cannot open faster than the melt spreads through the strip, and heat takes about
* 2.7 ns to cross its 0.16 um of poly (silicon's 0.1 cm2/s near its melting point), so this is the
* fastest blow that the benches need to cover. From 0.1 V on the timer no longer resets,
* so it holds the charge on, and the resistance moves only above 0.5 V, so the fall in current that
* the blow causes cannot stop it. Without current the only DC state is intact.
Bset set 0 V=0.5*(1+tanh((V(timer)-1)/0.01))
Bstarted started 0 V=0.5*(1+tanh((V(blown)-0.1)/0.02))
Cblown blown 0 1p
Rleak blown 0 1Meg
Bblown 0 blown I=1e-4*V(set)*0.5*(1+tanh((1.2-V(blown))/0.05))
Bopen open 0 V=0.5*(1+tanh((V(blown)-0.7)/0.1))

.ends squef_fuse
