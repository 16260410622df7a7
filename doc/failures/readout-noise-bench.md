# Read-noise bench problems

## Diode series resistance

The first reset figure was 3.2 times kT/C. The kit diode keeps its junction capacitance behind 8 kOhm (area part) and 80 kOhm (perimeter part), so above about 1 GHz the sense pin shows that resistance's thermal noise, and integration to 100 GHz added about 2 mV rms that no sample ever holds. The bench now reads the sense node through a noiseless observer whose pole sits ten times above the reset pole found by an ac run. This costs about 5% of the variance.

## Operating point

With two pixels in one deck (one in reset, one reading out), the operating point failed at every gmin and source step and fell back to a transient operating point, which changed from run to run and made one slow run fail. The bench now uses one pixel and swaps its reset controls with alter between the runs, and sets itl1 to 300. The remaining fallbacks happen in the reset configuration only and give repeatable figures.

## Figure over the stretch limit

The estimate is 0.89 mV at tt, 0.82 mV at slow and 0.98 mV at fast against the stretch limit of 0.8 mV. The reset part is 0.56 mV for each of the two samples at tt, which is 1.29 times kT/(22 fF) and above the budget of 0.45 mV. The chain part is 0.28 mV for each sample at the sense node, so 0.40 mV for two against a budget of 0.3 mV. The hold noise is 1.5 times kT/C of the 234 fF hold because the follower and sink add to the switch's own noise. Larger holds would lower the chain part but slow the column, since the sink slews them at 1 uA.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

## Stretch attempt with the drawn pixel

With the drawn pixel's extraction and the bench's true operating point, the estimate is 0.816 mV at tt, of which 0.535 mV is each reset and 0.216 mV each sample of the chain (`signoff sim signoff/tidal_snap.toml noise --corner tt`). One attempt doubled the eight holds to about 470 fF (cap_cmim 17.7 um square) in a scratch copy of the project. It gave 0.795 mV at tt and 0.864 mV at fast, where the reset part alone is 0.579 mV a sample, or 0.82 mV for the two uncorrelated resets of the delta-reset readout. No change of the readout chain can therefore meet 0.8 mV at fast with the 20 fF photodiode. The larger holds were not kept either, because the 1 uA sink slews a held sample down at 1 uA, and a 300 mV step on 470 fF takes about 140 ns at tt and about 175 ns at slow's 0.8 uA, inside the 200 ns sample window, where 234 fF takes 70 to 90 ns. The stretch row stays unmet.
