* photodiode bench model: kit junction and a stepped photocurrent

.subckt photodiode sense vss params: iph1=0 iph2=0 tstep=1
* The junction is the kit's p+/n-well diode with its n-well on sense: 20.0 fF at
* 1.0 V reverse and 27 C (20.5 fF at 85 C), 3 fA dark current at 27 C and 10 fA
* at 85 C. We do not use the kit's n+ antenna diode here, because its soft-breakdown
* fit leaks 77 pA at 1.0 V reverse and 27 C, close to full scale.
xjunction vss sense dpantenna l=5.6u w=5.6u

* tstep must be positive, because the breakpoints must rise
iphoto sense vss pwl(0 {iph1} {tstep} {iph1} {tstep+1n} {iph2})
.ends photodiode
