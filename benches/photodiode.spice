* photodiode bench model: kit junction and a stepped photocurrent

.subckt photodiode sense vss params: iph1=0 iph2=0 tstep=1
* The junction is the kit's p+/n-well diode of a 5.6 um square (dpantenna) with its
* n-well on sense: 20.0 fF at 1.0 V reverse and 27 C (20.5 fF at 85 C), 3 fA dark
* current at 27 C and 10 fA at 85 C. We do not use the kit's n+ antenna diode,
* because its soft-breakdown fit leaks 77 pA at 1.0 V reverse and 27 C.
* Only the area and perimeter parts of dpantenna are placed. Its corner part has no
* capacitance behind 118 kOhm, and that internal node stalled the time step at
* latch edges. It would add 3e-20 A of saturation current.
djunction_area vss sense dparea area=31.36
djunction_perimeter vss sense dpperim area=22.4

* tstep must be positive, because the breakpoints must rise
iphoto sense vss pwl(0 {iph1} {tstep} {iph1} {tstep+1n} {iph2})
.ends photodiode
