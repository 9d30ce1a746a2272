# Design notes

Derivations behind sizes that the cell files give in one line. Figures are from the runs named beside them;
"scratch" means a plain ngspice deck outside the repository built from the start-up bench, with the bias cell
edited and the drawn blocks' extracted netlists.

## Start-up: the bypass hold and the pre-charge (design review R20)

The start-up bench (benches/startup.spice) counts `settle_us`, the later of the reference current's last exit
from 2 % and the baseline's last exit from 2 mV of their final values, from the supply's last rise through
90 %. Two things decided it at ss_cold before this change: 28.7 us on the 10 us ramp and 50.2 us on the 1 ms
ramp (row startup_time: 20 us).

### Why the bypass must hold until the supply stops rising

The filters on vbp and vcasp (7.5 MOhm into 5.4 pF, their capacitors to VDDA, ~40 us) follow VDDA itself, so
they only lag when the gate voltage below VDDA moves. At ss_cold it does so late in a ramp: vbd sits only
0.28 V above VSSA at 1.62 V, and its NMOS copy MND leaves triode above ~1.45 V. On the 1 ms ramp vbd - VDDA went
from -1.273 V at 800 us to -1.332 V at 900 us and -1.336 V at 1000 us (scratch). The first timer, started by
the reference alone, let the filters act from ~750..850 us; vbp then lagged vbd by 33 mV at 90 % of the
supply and 6.6 mV at the ramp's end, and the baseline (the input device's V_GS at the load's current) followed.
At tt and ff_hot vbd has its headroom early in the ramp, which is why they met with the same timer.

A supply level cannot say when a ramp has ended: it ends anywhere from 1.62 to 1.98 V, so a level below
1.62 V fires at ff_hot with a quarter of the ramp still to come, and a comparison of VDDA with a reference
draws current at rest, which the start-up must not (R12). The slope can: a capacitor from VDDA carries C dV/dt
while the supply moves and nothing once it stops.

### The slope detector

CD (0.98 pF; 1.10 / 0.87 pF at cap high / low) from VDDA into the NMOS diode MD carries CD*s. MH, 96 fingers
of MD's w=1, copies it into q against MQ1-10, ten w=0.42 l=20 PMOS copies on vbd in series (10.4 / 10.6 /
13.3 nA at ss_cold / tt / ff_hot, q held at 0 V; scratch). While the copy wins, q is low and MPQ holds byp at
VDDA against the timer's sink MNB1-2 (9.6 / 17.7 / 29.8 nA). A PMOS copy on vbd spreads 1.4x over the
corners, an NMOS copy on n1 3.3x, hence the string.

q reaches MPQ through two inverters (MQI1, MQI2; the first with l=4 for a small crowbar while q crosses), so
MPQ's gate sits at a rail. At the end of the hold q rises with the 1/t tail and stops below VDDA, where the
string's current meets MH's leakage: an lvt MPQ on q itself still conducted there at ff_hot and the bypass never
opened. MPQ is lvt because at ff, -40 C a standard PMOS with its gate at 0 V lost to MNB at VDDA ~0.65 V on the
10 ms ramp (the reference alive, the supply far from its end), and the bypass opened for good at 0.93 V.

### Why the hold after a ramp is some hundreds of us (design review R24)

After a ramp nothing but MD drains g, and in weak inversion C dV/dt = -I0 exp(V/(n Ut)) gives
I(t) = n Ut CD / (t + t0): the copy falls as 1/t whatever the ramp was, and q rises when it drops below the
string's current I_q, k*n Ut*CD/I_q after the ramp (k the copy's ratio). To hold the slowest ramp s_min, the
copy must beat the string while that ramp rises: k*CD*s_min = M*I_q with a margin M > 1. Together, the hold
after any faster ramp is M*n Ut/s_min: to know that the supply has stopped at a slope as low as s_min, the
detector has to see it not rise by M*n Ut, and no sizing of one diode does better. For 0 V to 1.62 V in 10 ms
(0.162 mV/us) n Ut/s_min is about 170 us at -40 C and 270 us at 85 C (n about 1.4).

The first sizing (MH 29 fingers, five MQ: 20.5 / 21.3 / 27.1 nA) held a 1 ms ramp by 1.9..3.3x, released
60..78 us after a 10 us ramp, and gave up on slower ramps: at ss_cold byp fell at 3.35 ms of a 4 ms ramp
(VDDA 1.36 V) and at 7.20 ms of a 10 ms ramp (1.17 V); settle_us 166 and 422 us (scratch: the start-up bench's
channel with the drawn blocks extracted, one ramp). With MH 96 fingers and ten MQ the 10 ms ramp is held to
its end at every corner and crossing (startup_slow, open_us; the table below); q rose through 0.9 V 225 /
416 / 514 us after it (ff_hot / tt / ss_cold; scratch, before the inverters below), a margin of about 2 at
ff_hot, where n Ut is largest and the string strongest. Scratch sizings on the way: MH 64 with ten
MQ let q rise at ff_hot while the 10 ms ramp still rose (at 8.46 ms; the bypass opened 57 us after its end);
MD at w=0.42 (a copy of 276) held for ~900 us after a 10 us ramp at ss_cold, its
margin spread widely over the corners.

The cost is the hold after a fast ramp: the bypass opens several hundred us after a 10 us or 1 ms ramp ends
(start-up bench, open_us; the table below) instead of 60..160 us, and the start-up bench's dips and kill moved
from 250 us to 1.4 ms, after the latest opening at every corner and crossing. After a dip's return the bypass is
closed again for as long; the filters' noise reduction waits, the bias does not.

### MRG's switch

MRG (gate n1) drained g into byp once the bypass had opened. While byp was high it worked the other way, as a
follower from byp holding g at n1 - V_T: about 0.23 V at ff_hot, where MD passes nanoamperes. With 29 fingers
the copy of that stayed under the string; with 96 it held q low for good at ff_hot (scratch: g 0.227 V and q
0.04 V 500 us after a 10 ms ramp), and with the sink switched but still into byp, byp fell at 700 us, fed g
from its intermediate level and came back (relaxation). MRG now sinks to VSSA through MRS, whose gate nbyp is
byp inverted (MBP, MBN, w=0.42 l=4, no current at rest): open while byp is high, so that only CD drives g;
closed once byp falls, so that g drains, MH turns off and q and the opening complete each other. While byp is
low, MRG sinks 19..61 nA from g as before: a slow rise does not close the bypass again, a dip's return does.

At rest g is at 0 and MH leaks 0.005 / 0.004 / 0.19 nA (tt / ss_cold / ff_hot) through the MQ string (q held
at the supply, scratch): the detector draws no more than that.

### The bypass at rest: MPQ's source (design review R27, R29)

At rest byp must sit low, or the switches xsbp and xsbc (sources on vbp and vcasp, 0.28..0.79 V) short the
filter resistors and the bias lines' noise reaches the load and the PMOS cascode. MPQ (lvt, 0.42 / 0.5) is off
then, but it leaks: 27.6 nA at ff_hot and 11..70 nA over 200 mismatch samples, 68 nA at fs (1.98 V, 85 C).
MNB1-2, the timer's sink, pass 10..30 nA, so with MPQ's source on VDDA byp had a second state near VDDA
wherever MPQ leaked more, and a power-up, which leaves byp at VDDA, ended there.

MPQ's source is qs, qh inverted by MQS1P and MQS1N: at VDDA while the supply rises, at VSSA at rest. At rest
MPQ's off current runs out of byp into qs and adds to MNB's sink. With byp held 50 mV under VDDA the pull-down
is 38.4 nA at ff_hot (MNB 29.8, MPQ 8.6) and 45.7 nA at fs, 85 C (19.4 and 26.2); what pulls byp up is MPC's off
current, 5.6 fA at ff_hot and 23 fA at fs (a pfet_01v8 with its gate at its source; scratch .op of the bias
block, schematic). The low state is the only one: from a start at VDDA, byp rests at 0.013..0.015 mV in all 200
samples of the channel at ff_hot (`signoff sim` of noise_powerup on the circuit of a167b35; row enc_powerup_hot
takes the first 100), and 1.0 and 1.5 ms after a 10 us ramp it is at 0.015 mV or less in all 200 samples of the
bias block alone (scratch; sample 57 rerun with 0.2 us steps, where 1 us steps stopped at 3.7 us).

qs falls only once qh is well into its edge (MQS1N long, MQS1P lvt and wide); until MPQ turns off, byp follows
qs down. qh's edge takes less than 1 us, and byp loses 0.02 / 0.01 / 0.09 V in it (tt / ss_cold / ff_hot,
bias block alone, 10 us ramp); the timer then runs from there, and MPQ's off current shortens it at ff_hot
(byp through 0.9 V 43 / 71 / 26 us after qh rises). At rest MQS1P's off current flows into MQS1N.

### The baseline on a slow ramp: the PMOS cascode in lvt

With the hold through a 10 ms ramp, the baseline at ss_cold still left its 2 mV band at 9.38 ms (VDDA 1.52 V),
5.5 mV below its final value at 90 % of the supply (scratch). The CSA's PMOS cascode and its replica MP7 in
the bias block were pfet_01v8, whose V_SG is about 1.3 V at ss_cold: MP7 with MP8's 0.21 V needed more than
VDDA left MN6, which went into triode; vcasp sat at 0.095 V, and the cascode's source, and with it the load's
V_SD, followed VDDA. The load's current rose with the supply, and so did the input's V_GS (`in` +6.1 mV from 9
to 10 ms). On a 1 ms ramp the baseline's own lag (Rf Ct d`in`/dt) had hidden it. With both in
pfet_01v8_lvt (the same W/L), vcasp was 0.148 / 0.287 / 0.416 V (ss_cold / tt / ff_hot, start-up bench, run 1)
and the baseline moved 1.5 mV over the top 10 % of the ramp at ss_cold. MP8, the triode device above MP7 whose
gate is the same node, had to follow: with MP7 alone in lvt, MP8's overdrive fell by the two flavours' V_T
difference, its V_SD and so the load's grew, and the output's room above the baseline shrank (linearity 1.0 %
at every corner, 0.06 % before; the whole sign-off at 7e1c15b). With MP8 in lvt too the branch sits one V_T
lower as a whole: vcasp 0.44 / 0.63 / 0.79 V, linearity 0.03 / 0.04 / 0.15 % (ss_cold / tt / ff_hot), and the
slow ramp settles at every CI corner. At the crossing ss_cold_rclow (Iref 41 % over ss_cold's) the branch
still ran out of room below ~1.5 V and the 10 ms ramp read 88.9 us (doc/failures.md); with MP8 at w=1 (R28) it
reads 0 us there (`make crossings` at a167b35).

### The pre-charge

On the 10 us ramp the input device is off until `in` reaches its V_GS, and `in` charges only through Rf
(20..23 MOhm) into the detector and the input (~2 pF): `out` sat at the rail from 11 to 30 us at ss_cold. The
switch MSW (nfet_01v8_lvt, 0.42 / 0.15) closes the loop at unity gain while `pre` is high, so `in` reaches its
V_GS with the amplifier's own current (0.679 V by ~14 us at ss_cold).

When the switch opens, `out` rises by Ileak*Rf (17..23 mV) with tau_f, and the baseline obeys
`out` = `in` + Rf (Ileak + Ct d(in)/dt): Rf Ct is ~45 us, so a drift of `in` by 0.1 mV/us shows as 4.5 mV at
`out`. The pulse must therefore last until `in` is still, and its edge must be sharp, or the switch weakens
while `in` still climbs (13.1..15.8 us at ss_cold with a capacitor node as the gate, scratch). `pre` is an
inverter's output; its input tn is held at 0 by MTD while the start-up acts (sd high) and recharged by MTP,
a w=0.42 l=20 copy on vbd (104..142 nA), into CT (0.59 pF): the switch opens 4.3 / 5.8 / 6.9 us after the
reference reaches half its current (ff_hot / tt / ss_cold) on the 10 us ramp, at 9.4 / 11.7 / 13.9 us. On a
1 ms ramp it opens at 0.86..1.04 V of supply (432..639 us), long before 90 %. After the dip to 0 V (run 4) the
reference dies, sd rises and the pulse fires again; after the dip to 0.6 V and the kill (runs 3 and 5) it
stays off, and `in` stays within 20 mV of its V_GS.

Off, the switch's gate is at VSSA and its source at `in` (0.62..0.68 V), V_GS = -0.6 V: its channel carries
3e-18 A and its junction on `in` 0.29 pA at ff_hot (benches/precharge.spice, row precharge_leak; 0.0013 pA at
tt). In the noise bench its share of the output noise power is 1.8e-10 at tt and 1.7e-10 at ff_hot (145th of
196 devices; from noise.dat with benches/measure.py's contributors()). Drawn under the left end of the input
device's gate bar, it adds 0.19 fF from `in` to `out` to the extracted CSA (0.21 fF against 0.026 fF), about
1.5 % of Cf.

### Result

`signoff sim signoff/channel.toml startup startup_slow --corner tt,ss_cold,ff_hot` at a167b35 (drawn CSA,
feedback and injector extracted; bias and discriminator schematics), settle_us in us (rows startup_time and
startup_time_slow: 20 us):

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1: 10 us ramp | 7.55 | 11.4 | 4.56 |
| 2: 1 ms ramp | 0 | 0 | 0 |
| 3: dip to 0.6 V | 8.38 | 10.4 | 6.45 |
| 4: dip to 0 V | 8.94 | 10.6 | 7.37 |
| 5: kill | 6.95 | 12.4 | 9.69 |
| 10 ms ramp (startup_slow) | 0 | 0 | 0 |

The bypass opens 648 / 706 / 505 us after the 10 us ramp ends, 619 / 682 / 475 us after the 1 ms ramp and 386 /
479 / 203 us after the 10 ms ramp (open_us; row startup_hold_slow: after the ramp's end). vcasp 0.82 / 0.58 /
1.02 V with MP7, MP8 and the cascode in lvt. ibias_ua 5.16 / 3.54 / 7.32 uA; isu_na at most 0.007 / 0.005 /
0.017 nA. Before R24 (10 us and 1 ms ramps, dips at 250 us): 8.07 / 11.49 / 4.78 us on the 10 us ramp, and the
10 ms ramp was not run. The crossings are in doc/crossings.md.

## The output's room above the peak: load and PMOS cascode (design review R28)

Electrons lift `out` from its baseline, the input device's V_GS (0.63..0.71 V over the corners), by up to
8 fC times the gain. Above the peak the PMOS side must keep two devices saturated: the load, whose V_SD MP8
sets, and the PMOS cascode, whose source n2 sits at VDDA less the load's V_SD (MP7 and the cascode run at one
current density, so their V_SG cancel). The room is VDDA - baseline - swing, and it is smallest at 85 C and
1.62 V with res and cap low: 1.62 - 0.666 - 8 x 0.055 = 0.51 V. There the load at the PMOS unit's W/L had a
vdsat of 0.33 V and the cascode at W/L = 80 one of 0.26 V (BSIM vdsat at the operating point, schematic): the
sum did not fit, and the 8 fC point fell 3.3 % below the line. The constant-gm bias raises the current with
temperature while the mobility falls, so both vdsat grow by 60..75 % from -40 to 85 C.

MP8 cannot trade between corners: its V_SD is 1.65..1.7x the load's vdsat at every corner, so a wider MP8
gives room at 85 C only by taking the load's at -40 C, where the open-loop gain (70 dB, signoff/csa.toml) then
fails (doc/failures.md). The saturation voltages themselves had to come down:

- the load at twice the unit's W/L, 20 fingers of w=8 l=2: vdsat 0.24 V at 85 C, 1.62 V, res and cap low
  (0.13 / 0.18 / 0.24 V at ss_cold / tt / ff_hot). Its gate voltage comes from a branch of its own, MNE and
  MPE (MPD's composite of the wide device) at Iref, filtered into vbp as before; vbd stays the unit's for the
  discriminator's sources and the start-up's copies. Its current noise rises with its gm (sqrt(2) at one
  current); with the wider cascode below, ENC is 1.2 % higher at each CI corner.
- the PMOS cascode twice as wide, 16 fingers of w=10 (MP7 w=4): vdsat 0.19 V there.
- MP8 w=1 (W/L 0.42): the load at 1.65x its vdsat, 0.23 / 0.32 / 0.42 V of V_SD at ss_cold / tt / ff_hot.

Schematic (scratch): linearity 1.46 % at ss_hot_low_rclow, the worst of the four hot, low crossings, and the
open-loop gain 74.9 dB at ss_cold (76.3 dB before). Extracted: 1.54 % (`signoff sim benches/crossings.toml
linearity` on the tree of b7b57c6). The CSA grew from 2791 to 3057 um^2.

## The injector's edges and the analog domain (design review R21)

The supply bench (benches/supply.spice) holds the CSA output to 2.5 mV at the matrix's digital edges. After
the supplies were split, what reached `out` was a ring of ~1 GHz for ~10 ns after each sel_lo edge. The
figures below without a commit are scratch runs: the supply bench's run folder (attempt 4 of the note in
doc/failures.md) with one netlist change each.

### What rings

The digital pair (VDDD with VSSD) reaches the board through its bond wires, 0.25 nH for the two in
parallel, and has no capacitance to the board but through the analog domain. Charge that an edge moves
inside the pixel between VDDD and VSSD (the gate drive, ~55 fC an edge at tt) stays in the pair and its
5 pF decoupling. Charge that leaves the pair for good, into the tester lines (the board's, through their
10 pF), the far plate (which settles into them) or the substrate (VSSA), rings the pair's common mode on
those wires, and the analog domain, held to the detectors' electrode, follows it. With either digital rail
made ideal the ring has nothing to swing against: 0.65 or 0.75 mV at tt against 1.70 with both on their
grid (attempt 4's drawing, its phase couplings left out). The analog excursion goes with that charge, not
with the capacitance between the domains: with the discriminator pair's drain junctions left out the
digital ring grows and `out` moves as much (3.62 mV at ss_cold against 3.41).

### Where the charge came from

Each edge switches four phases by the digital supply: phib and phi open the vhi gate, plob and plo close
the vlo gate (the other way round at the return edge). In the first drawing the phases reached the gates as
metal2 tracks across vhi's line and past both gates' far-plate and tester strips; plob coupled 0.35 fF to
vhi, phi 0.33 fF to the substrate, and the four phases together 1.5 fF to the tester lines and the
substrate and 1.1 fF to the far plate. Complementary phases cancel only in part: they come an inverter
apart, and their couplings were unequal. The gates' own charge (overlap and channel) is the other part, and
most of it was the NMOS halves': at ss_cold, with the drawing's phase couplings left out, 2.18 mV with
1 um NMOS, 1.64 with 0.5 um ones, while the PMOS at 0.5 um made it worse (2.35).

### The drawing and the devices

The transmission gates are contacted on their rails' side and their phases run over the rails (NMOS phases
over VSSD, PMOS phases over VDDD) between metal2 guards of the rail; between the rows the two gates' columns
hold only the far plate and the tester lines; VSSD walls stand beside vlo's line and beyond the last
column. Magic keeps most of a metal2 line's fringe on the substrate over a metal1 plate (39 aF/um over a
6 um plate) and almost none between coplanar guards 0.14 um away (0.8 aF/um; lone test cells extracted in
Magic): a guard on the track's own layer does what the rail underneath does not. Extracted, phase to tester lines and substrate: 1.53 -> 0.33 fF for the four;
phase to far plate 1.13 -> 0.11 fF.

The NMOS halves are nfet_01v8_lvt at the minimum width, 0.42 um. At ss_cold both halves are nearly off for
levels of 0.8..1 V (body effect on the NMOS, VDDD = 1.62 V); a 0.42 um standard-vt NMOS there left the far
plate short of its level (5.5 % in the injector bench); the lvt one conducts (0.016 %).

### Result

`signoff sim signoff/channel.toml supply --corner tt,ss_cold,ff_hot --samples 0` at 85e527e: 1.34 / 1.45 /
1.38 mV (3.0 / 3.4 / 2.6 before). `signoff run signoff/injector.toml`: SIGNOFF PASS, injected_charge
0.008 / 0.016 / 0.009 %. The channel's inject, channel and threshold benches at the three corners meet their
rows (injector 0.066 % at worst). The crossings of `make crossings`, the mismatch samples and the whole
channel sign-off were not run with this change.

## The threshold's ground term (design review R26)

The CSA holds `in` a gate-source voltage above VSSA and `out` sits Rf times the leakage above `in`, so a
pixel's baseline moves with its own VSSA one for one. The threshold comes on a line that carries no current,
at the potential of the point it is referred to; a mV between the two moves the threshold by 1 mV over the
charge gain, 1e-15 / (G q) electrons with G in mV/fC. Referring vth to a column's VSSA at the column's head
removes the pads' part only: the line still sits at the head's potential while the pixels' VSSA rises along
the column.

Along a column of length L fed from one end, every pixel drawing alike, the line at a distance x from the head
carries the current of the pixels beyond x, and VSSA rises as r I (x - x^2 / 2L) / L with r the line's
resistance and I the column's current: 2u - u^2 of the far pixel's rise r I / 2 (u = x / L), which is the half
line at the column's current that the supply bench draws. Over u from 0 to 1, 2u - u^2 has mean 2/3 and mean
square 8/15, so the pixels of a column, and of a matrix whose columns are alike, spread by sqrt(8/15 - 4/9) =
2/sqrt(45) = 0.298 of the far pixel's column drop rms. A line fed from both ends holds the largest rise to a
quarter. The pads' rise is common to every pixel: it moves every threshold alike against a vth referred
outside the pads, by an amount that follows the matrix's current.

At tt (`signoff sim signoff/channel.toml dispersion model supply pulse --corner tt --samples 30` at 6f6100a,
extracted core): a mV is 120.5 e- (the model's gain_tran_mv_fc 51.78; the pulse bench's 51.89 gives 120.3);
VSSA sits 3.58 mV over the bench ground at the pads and rises 7.41 mV more along the column, 893 e- from the
near to the far pixel and 266 e- rms over the matrix, against 216 e- rms of mismatch (doc/dispersion.md).
