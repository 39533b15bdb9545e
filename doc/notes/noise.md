# Input-referred noise at the winner's pin

The decision rests on the winner's lead over its nearest loser, which is 1% of the level in the tightest rows. We estimated the macro's own current noise, referred to the winner's pin, with ngspice's .noise, and compared it with that lead. `make noise` runs the estimate and is not part of CI.

## Method

The deck (`benches/noise.sp`) runs the whole macro through `signoff sim`, so the corners' headers and models are signoff's. The core is the extracted one (capacitance only), and the bias tree, replica stack, mode buffer, y_boost and comparators come from their schematics. A corner with its six points takes about 90 s, so the schematic core was not needed.

At each point:

- Cell 7 sits at the level and cell 6 is 1% behind it (0.99 of the level in WTA, 1.01 in LTA). The other six sit 10% away from cell 7 on the loser side. The operating point must give cell 7 alone in the comparator word, or the measurement fails.
- The output is v(xfix.xdut.z7, xfix.xdut.z6). The input is a current source of zero value at pin 7, so ngspice gives the input-referred spectrum in A/sqrt(Hz).
- In WTA the pins are fed by ideal sources with the fixture's 5 Mohm and 0.5 pF. In LTA the ideal sources are at zero and each pin is sunk by the fixture's array_sink instead, as in the LTA decision bench, so that a pin stays above VSS.
- The deck uses the default Sparse solver. The other decks set `option klu`, and under it ngspice 45 aborts the analysis with "Noise simulation is not (yet) supported with 'option KLU'" (development run of an earlier version of this deck at tt, with `option klu` added).

The band runs from 1 kHz, well under the 8 kHz of 1/(2 pi x 20 us) for the slowest decisions, so that all noise that can move within a decision is counted, up to the frequency at which the transimpedance from pin 7 to z7 - z6 has fallen 3 dB from its value at 1 kHz (from an .ac of the same deck), above which the loop no longer passes the pin's current on to the decision. The transimpedance is flat below 1 kHz (6.79 Mohm at both 100 Hz and 1 kHz at tt, WTA, 2 uA). `benches/measure.py` integrates the noise power over the band as a power law between the sweep's 20 points a decade.

Everything outside the macro's instance is the bench's: the pins' source resistors, the 50 Mohm on IBIAS, the array sinks and the flop loads. Their share of the noise power is read from ngspice's listing by device and taken out of the macro's figure. The listing covers the noise sweep, which ends one point past the band's upper edge.

## Results

From `make noise` on commit c7451af (`signoff sim benches/noise.toml noise --corner tt,ss_cold -j 2`), extracted core. The rms is the macro's own, and the bench column is the noise of the bench's sources, which is kept out of it. The lead is 1% of the nominal level.

| Mode | Corner | Level | Band | Macro rms | 1% lead | Ratio | Bench rms |
|---|---|---|---|---|---|---|---|
| WTA | tt | 2 uA | 1 to 20.4 kHz | 0.50 nA | 20 nA | 0.025 | 0.012 nA |
| WTA | tt | 10 uA | 1 to 64.9 kHz | 1.88 nA | 100 nA | 0.019 | 0.021 nA |
| WTA | tt | 20 uA | 1 to 111 kHz | 3.24 nA | 200 nA | 0.016 | 0.028 nA |
| LTA | tt | 2 uA | 1 to 13.4 kHz | 0.40 nA | 20 nA | 0.020 | 0.33 nA |
| LTA | tt | 10 uA | 1 to 75.9 kHz | 0.93 nA | 100 nA | 0.009 | 1.83 nA |
| LTA | tt | 20 uA | 1 to 286 kHz | 2.03 nA | 200 nA | 0.010 | 4.36 nA |
| WTA | ss_cold | 2 uA | 1 to 22.1 kHz | 0.53 nA | 20 nA | 0.027 | 0.011 nA |
| WTA | ss_cold | 10 uA | 1 to 67.7 kHz | 2.15 nA | 100 nA | 0.022 | 0.020 nA |
| WTA | ss_cold | 20 uA | 1 to 106 kHz | 4.04 nA | 200 nA | 0.020 | 0.025 nA |
| LTA | ss_cold | 2 uA | 1 to 14.6 kHz | 0.46 nA | 20 nA | 0.023 | 0.35 nA |
| LTA | ss_cold | 10 uA | 1 to 48.8 kHz | 0.85 nA | 100 nA | 0.008 | 1.62 nA |
| LTA | ss_cold | 20 uA | 1 to 216 kHz | 1.85 nA | 200 nA | 0.009 | 3.96 nA |

The macro's noise is at most 2.7% of the 1% lead, at 2 uA in WTA at ss_cold, so it does not bear on the 1% decisions. The cell-to-cell offset is far larger. In WTA the bench's share is negligible. In LTA the array sinks give more noise than the macro, because their output and diode devices run at the pin's current and their noise goes straight into the pin. That noise belongs to the template array, and a real array's output would bring its own.

## Largest contributors

From the listing by device of the same run at tt and 10 uA, over the noise sweep (1 to 70.8 kHz in WTA, 1 to 89.1 kHz in LTA). The extracted instances were matched to the schematic by their nets in the run's netlist.

| Mode | Device | Extracted instances | Share of the total power |
|---|---|---|---|
| WTA | M1 of cell 7 | x89 | 39.8 % |
| WTA | M1 of cell 6 | x223 | 39.1 % |
| WTA | MP2 of mirror 6 | x14 and seven more fingers | 5.3 % |
| WTA | MP1 of mirror 6 | x11 and seven more fingers | 5.3 % |
| WTA | MP2 of mirror 7 | x24 and seven more fingers | 5.3 % |
| WTA | MP1 of mirror 7 | x21 and seven more fingers | 5.3 % |
| LTA | array sinks of pins 6 and 7 (bench) | xsink6, xsink7 | 79.6 % |
| LTA | M1P of cells 6 and 7 | x138, x131 and 34 more fingers | 11.8 % |
| LTA | MSNK, the 1 uA sinks on z7 and z6 | x581, x78 | 7.9 % |

In WTA, 72% of the power is flicker noise, most of it from the two M1 (W/L 9.8/5), whose own noise is 82% flicker. Every other device of the macro adds under 0.1% together, and MN0 adds nothing visible because it runs as a cascode.

## Rc

The kit's res_high_po is built of two ngspice resistors with a model (rhead and rbody), and both appear in the listing with thermal noise and zero flicker noise, so Rc's thermal noise is simulated in this setup. At tt, 10 uA, WTA, the nine Rc carry 0.0005% of the macro's noise power in the band. Rc of cells 7 and 6 (x495, x230) give 3.0 pA rms each at the pin.

By hand, about 400 kohm gives sqrt(4kTR) = 81 nV/sqrt(Hz) at 27 C. A development deck of the kit's resistor alone (W = 0.35 um, L = 400.19 um, 399.7 kohm) gave 81.3 nV/sqrt(Hz). Rc sits in series with the 0.5 pF Cc, so its noise reaches z as a current of about 2 pi f Cc times that voltage, 16 fA/sqrt(Hz) at the band's 65 kHz edge against an input noise of about 5.3 pA/sqrt(Hz) there, and less below. That is why its share is so small.

## What the estimate leaves out

- .noise is a small-signal analysis about the settled operating point with a 1% lead. ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise during a decision in progress, a hand-over or the clear phase is not simulated. The figures are an estimate from .noise.
- In LTA the array sinks give 2.5 to 3% less than their reference (design note on loser-take-all, "The array's output in the benches"), so the lead at the pins is that much smaller than the column gives.
- ff_hot and mismatch samples were not run.
