# Sizing with gm/ID charts

Every transistor in the IP is sized from simulated charts rather than from a threshold voltage or the square law. A chart holds g_m/I_D, f_T and g_m/g_ds of one device at one length and one corner against the drain current density I_D/W. Two devices of equal length at equal density have nearly the same g_m/I_D, so we pick g_m/I_D for the job, read the density from the chart and divide the current by it to get the width. The method follows "Transconductance and gm/ID" (sections "One chart per length: g_m/I_D against current density" and "Sizing a device with the chart") and gm/ID Design Methodology, Chapter 8, which reads g_m/I_D as the slope of ln I_D against V_GS.

Switches are sized the same way from a second kind of table, which holds the on-resistance times width against the channel voltage.

## Making the charts

```
make charts DEV=nfet_01v8 L=0.5 CORNER=tt
make charts-all
```

`make charts` writes `build/charts/nfet_01v8_L0.5_tt.csv` and a PNG beside it. `make charts-all` builds every line of `sizing/chart_set.txt` at every corner of `signoff/corners.toml` (tt, ss_cold and ff_hot), switch tables included. Each line of that file names a device, or a switch table (switch_lvt, switch_std), and a length. Up to four lengths of a device at one corner share one ngspice run, because loading the kit's models takes longer than the sweeps. With eight in one run, a long device that could not follow the strong-inversion feed left the short pfet's servo unconverged at ff_hot. A table is rebuilt only when it is missing or older than `pocketbridgeamp/gmid.py` or the corners file. The runs go two at a time (`CHART_JOBS`, which CI raises to the number of cores), each on one thread. The whole set of 81 tables took about 4 CPU minutes (45 s wall clock with `CHART_JOBS=8`).

The bench in each deck holds the drain at 0.9 V from a voltage source (|V_DS| = 0.9 V, so a PMOS drain sits 0.9 V below the corner's vdd) and feeds it W x 10^x A from a current source. An ideal controlled source drives the gate until the holding source carries no current. The sweep runs x from -4 down to -11.5 in 20 steps a decade with W = 2 um, with gmin at 1e-15 S so that the weakest feeds of tens of fA are not swamped. It starts in strong inversion because at the weak end the simulator's gmin stepping can push the servo onto a false operating point. The gate is limited to 2.2 V from the source, so a long device that cannot carry the top densities at that drive leaves the servo. A short device at ff_hot leaks more than the weakest feed. The table keeps the longest run of densities that the servo held.

The columns are computed as follows.

| Column | Unit | How it is obtained |
|---|---|---|
| jd_a_per_um | A/um | drain current divided by W |
| gm_id | 1/V | slope of ln I_D against V_GS from the sweep (five-point difference) |
| ft_hz | Hz | g_m/(2 pi C_gg) |
| gm_gds | | ratio of the model's operating-point g_m and g_ds |
| vgs | V | magnitude of V_GS |
| gm_s, gds_s | S | g_m = gm_id I_D, and g_m over gm_gds |
| cgg_f | F | operating-point cgg plus cgso, cgdo and cgbo |

We take g_m from the terminal slope and not from the model's `gm`, because the model's value leaves out the source and drain series resistance and reads about 0.35 % high at L = 0.5 um. The operating-point `cgg` leaves out the overlap capacitances, so they are added back. At three densities on nfet_01v8 (L = 0.15 um) and pfet_01v8 (L = 1 um) this C_gg agreed within 1.2 % with the gate current of an `.ac` run, and g_m agreed within 0.1 %.

The switch tables (`build/charts/switch_lvt_L0.15_ss_cold.csv` and the like) hold R_on x W in Ohm um of an nfet with its gate at vdd, a pfet with its gate at 0, and a transmission gate made of both at equal width. The channel is swept from 0 to vdd in 10 mV steps with 1 mV across the switch. pfet_01v8_lvt has no model below L = 0.35 um, so in an lvt table shorter than that the pfet stays at 0.35 um, which the plot title states. A lone pfet switch has no such pairing, so `make size SWITCH=pfet_lvt` refuses a length under 0.35 um; the PMOS half of the output chopper is sized from the 0.35 um table.

## Sizing a device

```
$ make size DEV=nfet_01v8 L=0.5 GM=100u GMID=15
Jd 2.77 uA/um, ID 6.667 uA, W 2.4 um
```

The tool takes I_D = g_m/(g_m/I_D) = 6.667 uA, finds where g_m/I_D crosses 15 on the chart by interpolating linearly in log density (2.77 uA/um), and divides. `ID=6.667u` can be given in place of `GM=`, which is the usual form for current sources. CORNER defaults to tt. Widths are rounded to a 0.05 um grid below 10 um, a 0.5 um grid from 10 um to 100 um and a 5 um grid above, and never below the kit minimum of 0.42 um. This width carries 6.667 uA on the current-fed bench and gives g_m = 100.3 uS.

A corner changes the answer noticeably. The same call gives W = 1.6 um at ss_cold and 3.5 um at ff_hot, so a device that must keep its g_m at every corner is sized at the corner where it needs the most current or width.

Note that the chart is measured at W = 2 um. A device of W = 8 um reads 0.6 % to 4.3 % higher g_m/I_D at equal density, which is a narrow-width effect and is small enough to size from one chart. At ff_hot the junction leakage flattens the weak-inversion end of the chart (nfet_01v8 at L = 0.5 um tops out at 22 1/V), and long PMOS devices do not reach their weak-inversion plateau above 1e-10 A/um.

## Sizing a switch

```
$ make size SWITCH=tg_lvt L=0.15 RON=1k VCH=0.3:1.3 CORNER=ss_cold
Wn 26 um, Wp 26 um, worst Ron*W 2.588e+04 Ohm*um at 0.87 V, Ron 995.3 Ohm
```

SWITCH is one of nfet_lvt, pfet_lvt, tg_lvt, nfet_std, pfet_std and tg_std. The tool takes the largest R_on x W over the channel range VCH, divides it by RON and rounds the width up on the grid above. A transmission gate gets Wn = Wp, unless RATIO=Wp/Wn is given, in which case its R_on x Wn comes from the nfet and pfet columns in parallel. The line also gives the channel voltage of the worst point and R_on there at the chosen width. For comparison, tg_std needs 1335 um for the same call, because its two devices are both nearly off around 0.9 V at ss_cold.

Note that the tables are measured at W = 2 um, and wide low-Vt gates do better than that. The chopper's gates (nfet 16 um, pfet 24 um) carry the call `SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5`, which gives their widths, while the switch_ron bench measures 946 Ohm on them at ss_cold.

## Calls in the netlists

Every transistor in ip/ has the call that gives its drawn width on the line above it, and `tests/test_sizing_calls.py` runs each call against the tables and holds the result to the drawn width within 5 % (or 0.05 um). Amplifier devices are sized in the device form at the corner named in the call. Digital gates in the clock generator and every switch use the switch form, where RON is the drive near the rail (VCH=0:0.2 for an nfet, the top 0.2 V for a pfet) or across the switch's working range.

## Errors

The tool stops with one line on stderr and a non-zero exit when a table is missing (the line names the `make charts` call that builds it), when a table has a wrong header, a short or non-numeric row, too few rows or a density that does not rise, when g_m/I_D lies outside the table, and when the device, the length or the corner is unknown. A length is known when it is listed in `sizing/chart_set.txt` or a table for it exists.

## Tests

`tests/test_gmid.py` (pytest) runs ngspice on nfet_01v8 at L = 0.5 um and tt and checks four known answers from "Transconductance and gm/ID". It builds the table first when the table is missing or older than the tool. The broken tables it feeds the tool are in `tests/cases/gmid_*.csv`.

| Known answer | Reference | Measured |
|---|---|---|
| g_m/I_D at 2.77 uA/um | 15 (within 0.3) | 15.00 |
| g_m of 2.4 um at 6.667 uA, current-fed | 100 uS (within 2 %) | 100.3 uS |
| weak-inversion plateau | 26.4 1/V (within 0.5) | 26.5 1/V |
| W = 8 um against W = 2 um at equal density | 1.4 % to 4.3 % above (within 6 %) | 0.6 % to 4.3 % above |
