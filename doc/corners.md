# Supply crossings

The three sign-off corners pair slow devices with the low supply and fast devices with the high one.
The crossings swap the supplies: ss_cold at 1.98 V, where the bias replicas and the pseudo-resistors
see the most voltage, and ff_hot at 1.62 V, where the folding sinks have the least headroom. They run
outside CI with `make crossings`, which calls `signoff sim signoff/pocketbridgeamp.toml BENCH --corner
CORNER --at vdd=V` for each bench and point and fails if any run fails.

The table is from `make crossings` on main 9272d54, with ccia_core simulated from its extracted
netlist and the other blocks from their schematics.

| Bench | Figure | ss_cold, 1.98 V | ff_hot, 1.62 V | Limit |
|---|---|---|---|---|
| ota_op | smallest Vds - Vdsat | 138.2 mV (top sources) | 29.5 mV (folding sinks) | at least 0 mV |
| ota_op | tail Vsd | 0.270 V | 0.237 V | at least 0.15 V |
| noise_hi | input-referred noise at 200 kHz | 20.4 nV/rtHz | 29.0 nV/rtHz | at most 45 nV/rtHz |
| noise_hi | xp - vcmi, clock held | 2.9 mV | 2.6 mV | at most 10 mV |
| gain_hi | gain | 99.25 | 99.25 | 97.5 to 102.5 |
| thd_lo | THD at 1.6 Vppd, 2 kHz | -69.1 dB | -77.9 dB | at most -60 dB |
| stability | low-range phase margin | 93.9 deg | 87.1 deg | at least 55 deg |
| stability | common-mode phase margin | 85.5 deg | 72.0 deg | at least 45 deg |

Every row holds at both crossings. The folding sinks at ff_hot with 1.62 V keep the smallest margin
of the amplifier, 29.5 mV, which is why their noise could not be lowered by degeneration or a lower
gm/ID.

The stability bench at first found no operating point at ss_cold with 1.98 V. doc/failures.md has the
cause, and the bench now sets more Newton iterations.

## With the control logic

The benches of the whole IP now simulate the routed ccia_ctrl, so gain_hi and thd_lo were run again
at both crossings with `signoff sim ... --at vdd=V` on the tree of main cae7ce9, together with the
logic's own bench ctrl. The other benches of the table hold no logic and were not run again.

| Bench | Figure | ss_cold, 1.98 V | ff_hot, 1.62 V | Limit |
|---|---|---|---|---|
| gain_hi | gain | 99.25 | 99.27 | 97.5 to 102.5 |
| thd_lo | THD at 1.6 Vppd, 2 kHz | -69.1 dB | -78.0 dB | at most -60 dB |
| ctrl | clock edges from the release of rst_n to the fall of settle | 6.00 | 6.00 | 5.5 to 6.5 |
| ctrl | settle after a range change | 4.00 periods | 4.00 periods | 3.9 to 4.1 periods |

settle fell at 37.5 us in every run, on the sixth rising clock edge after the release, as at the three
sign-off corners.

## Mid range

`make crossings` now runs gain_mid and thd_mid as well. The two benches were run at both crossings with
`signoff sim signoff/pocketbridgeamp.toml BENCH --corner CORNER --at vdd=V` on the tree of main
d695333, the extracted core and the routed logic. The other benches of the list were not run again.

| Bench | Figure | ss_cold, 1.98 V | ff_hot, 1.62 V | Limit |
|---|---|---|---|---|
| gain_mid | gain | 33.10 | 33.13 | 32.5 to 34.17 |
| thd_mid | THD at 1.6 Vppd, 2 kHz | -83.2 dB | -92.9 dB | at most -60 dB |

Both hold with margin. thd_mid is held at ss_cold with 1.62 V in CI, where it read -79.1 dB in the
sign-off run of d695333, so the crossing at 1.98 V is not its worst case. Both crossing runs of
thd_mid held the routed logic, as the bench then did.

## Ripple-reduction loop

ota_op holds the loop's integrator and Gm4 at their operating point, frozen and cleared. It was run at
both crossings with `signoff sim signoff/pocketbridgeamp.toml ota_op --corner CORNER --at vdd=V` on
the tree of main 1055fbc. The other benches of the list were not run again.

| Bench | Figure | ss_cold, 1.98 V | ff_hot, 1.62 V | Limit |
|---|---|---|---|---|
| ota_op | smallest Vds - Vdsat of the amplifier | 138.8 mV | 29.5 mV | at least 0 mV |
| ota_op | smallest Vds - Vdsat of Gm4, its tails and its sources | 139.5 mV | 60.9 mV | at least 0 mV |
| ota_op | smallest Vds - Vdsat of the integrator and its common-mode loop | 148.2 mV | 62.0 mV | at least 0 mV |
| ota_op | integrator output against its reference vrr | 1.104 V against 1.092 V | 0.877 V against 0.877 V | |
| ota_op | Gm4's sources minus its tails, one side | 102 nA | -13 nA | |

Gm4 and the integrator keep their margins at both crossings. The integrator's output sits at a
replica of Gm4's own gate bias, which follows the low-Vt threshold across the corners.
