# Attempts at the output ripple row

The project row supply_ripple_outputs holds each output's pin current to at most 2% peak to peak with 100 mV pp on VDD and the PA supply, at 1 MHz and at 20 MHz (benches/ripple.sp). Three attempts were run on 2026-12-20 with `signoff sim` of the ripple and enable benches, every block from its schematic and no mismatch. The figures below were copied from the runs' logs by reading each one. The design that stands is attempt 1. On the extracted core and array the sign-off run 2026-12-20-trim (runs/2026-12-20-trim-signoff.md) gives it, in % pp at 1 MHz and 20 MHz: 2.74 and 5.18 at tt, 4.41 and 8.46 at ss_cold, 2.41 and 3.31 at ss_hot, 1.86 and 3.00 at ff_hot. The extraction adds the wiring of IARR and VBP, and reads about twice the schematic's figures.

## Attempt 1: the test multiplexer's select supply and wells behind a filter

The select logic and the pfet wells of the transmission gates run from VDD through a res_high_po of about 50 kOhm and a MIM capacitor of about 3.2 pF, so that no on gate couples VDD's ripple onto its pin. Worst output, % pp, before and after the filter:

| Corner | 1 MHz before | 1 MHz after | 20 MHz before | 20 MHz after |
|---|---|---|---|---|
| tt | 1.52 | 1.43 | 5.58 | 2.69 |
| ss_cold | 2.64 | 2.66 | 6.35 | 4.73 |
| ss_hot | 1.48 | 1.45 | 2.42 | 1.94 |
| ff_hot | 0.99 | 0.91 | 4.58 | 1.49 |

The filter removes the multiplexer's share at 20 MHz. What is left enters through bias_core: at tt and 20 MHz the IARR line carries 3.1 mV pp and the array's diode current 3.1% pp, while the IARR leg's own current ripples 1.3% pp and VBP follows VDD within 0.7 mV.

## Attempt 2: attempt 1 and 4 pF of nfet gate on IARR

An nfet of 60/8 (three fingers) as a capacitor from IARR to VSS, to shunt the current that VDD couples into IARR.

| Corner | 1 MHz | 20 MHz | Enable settling |
|---|---|---|---|
| tt | 1.36 | 1.41 | 1.38 us |
| ss_cold | 2.53 | 2.79 | 0.99 us |
| ss_hot | 1.37 | 1.02 | 1.76 us |
| fs, 1.62 V, 125 C, res and cap high | 1.40 | 1.34 | 1.98 us |

The 20 MHz ripple halves, but ss_cold still misses 2% at both tones, and the larger IARR line leaves the enable at the fs crossing 20 ns inside 2 us on the schematic, before any wiring.

## Attempt 3: attempt 2 and 5 pF of MIM from VBP to VDD

A 50 x 50 um MIM capacitor from VBP to VDD, so that VBP follows VDD further above the core's loop bandwidth.

| Corner | 1 MHz | 20 MHz | Enable settling |
|---|---|---|---|
| tt | 1.15 | 1.45 | 1.82 us |
| ss_cold | 2.13 | 2.87 | 1.68 us |
| ss_hot | 1.20 | 1.05 | 2.21 us |
| fs, 1.62 V, 125 C, res and cap high | 1.17 | 1.39 | 2.63 us |

The 1 MHz ripple at ss_cold falls by a sixth, and the enable fails its 2 us row at ss_hot and at the fs crossing.

## Why the row is out of reach

Both paths are set by the size of the core's current mirror against its enable time.

- At 1 MHz the ripple comes through VBP. VBP's gate (27 pF) and the diode xp2 (gm about 150 uS at tt) tie it to VDD, and the gate-to-drain overlap of the legs (about 0.3 pF) ties it to nodes held near VSS. In a small-signal run at tt VBP follows VDD to 0.9914 at 1 MHz, so the legs see 0.86 mV pp of Vgs, which at a gm/I of about 15 per volt is 1.3% pp. At ss_cold gm/I is about 18 and the current 0.7 times, so the same path gives about 2.6%. Halving it needs VBP's admittance to VDD doubled at 1 MHz: about 30 pF more on VBP or twice the core current. VBP's gate area is fixed by the enable time (5 pF already costs 0.4 us at ss_hot, attempt 3), and twice the core current is 20 uA over the 125 uA budget.
- At 20 MHz the ripple comes into IARR through the legs' drain junctions, which sit in the VDD well, and their gate-to-drain overlap to VBP, about 0.2 pF in all. The array's diode (gm about 180 uS at tt, 3.6 pF of gate) turns about 40% of that current into output ripple at 20 MHz. Bringing ss_cold to 2% needs about three times the capacitance on IARR, and 4 pF already puts the fs crossing at 1.98 us (attempt 2).

The row stays in signoff/pending with the figure of the sign-off record.
