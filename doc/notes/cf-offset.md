# Follower offset at z

## Systematic part

At rest the follower's z output is the difference of two copies of I_B/2. XMPS sinks one from `gate_p`, so it flows through the pmos input cascode and comes out of XMPO. XMNS sources the other into `gate_n`, so it comes out of XMNO. Both are lvt copies of the bias diodes at L 2, whose current moves by 12 to 15% per volt of VDS at 2 uA. Any difference between the two copies lands at z, and the loop pushes it out of `out` as offset.

On the landed netlist the `dc` bench (schematic) gave 97 to 127 nA over the five corners, and about 108 nA of that at tt came from the follower. XMNS sat at 1.19 V of VSD against the 0.51 V of its diode and carried +8% (XMPS +2.5%). XMNS also had one finger of 24 um against three of 16 in XMBP.

Matching each copy's VDS to its diode is not possible for XMPS, because at ss_cold `gate_p` sits 0.1 V below `ibp`, so a cascode there has no room. Instead XMNS now has a regular-Vt pfet cascode (XMNSC, 32/1) with its gate on vss. Its drain then sits one regular-Vt VSG above vss, while the drain of XMPS sits one regular-Vt VSG below vdd, so both copies see VDS errors that move alike with vdd and corner. XMBP, XMSP, XMNS and XMNRS are now all made of 12 um fingers (4, 4, 2 and 2), and the nfet family of XMBN has 4 um fingers at L 4.

| Version (schematic, `dc` bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| landed netlist, nA | 104 | 124 | 127 | 75 | 96 |
| XMNSC cascode, nA | -13 | -41 | 1 | -14 | 34 |

With the follower extracted, the same bench gives -13, -43, -1, -12 and +35 nA. The rest of the spread is the different DIBL of the nfet and pfet copies. A narrower cascode moves every corner down (at 8/1, ss_cold goes to -60 nA), so 32/1 was kept.

## Mismatch

With 20 samples at tt the `dc` bench gives an offset sigma of 565 nA (schematic, with the OTA as landed) and 620 nA with the follower extracted, where every unit draws its own mismatch. Either way the OTA still sets most of it. The follower's own share was found from 40-seed runs of each matched pair alone at its tt operating current, with the mismatch models on (schematic, one-off ngspice runs outside CI):

| Pair | Current | Sigma of the copy | Share at z |
|---|---|---|---|
| XMPI/XMPO, 32/2 | 5.5 uA | 1.8% | 100 nA |
| XMNI/XMNO, 32/2 | 5.3 uA | 1.4% | 74 nA |
| XMPS against XMBN, 8/4 against 16/4 | 1.9 uA | 2.4% | 45 nA |
| XMNS against XMBP, 24/2 against 48/2 | 1.9 uA | 2.2% | 42 nA |
| follower, in quadrature | | | 139 nA |

Before, XMPS (4/2) had a sigma of 4.5%, and the follower's share was about 156 nA. The translinear quad and the loop sources do not count here, because at DC the loop holds the currents of M3 and M4 equal and only the f level moves.

The output mirrors were also tried at 48/3, which brought the follower's share down to 105 nA. That gives 2.25 times the gate area on `gate_p` and `gate_n`, and the `trim` bench (schematic) then fitted the parasitic pole at 5.1 MHz instead of 7.6 MHz, with Q up from 0.746 to 0.783 at tt and to 0.830 at ff_cold against the 0.85 limit. The mirrors stay at 32/2, and the pairs that carry I_B/2 took the larger devices.
