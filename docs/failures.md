# Design failures

Each failure met while designing the channel: what failed, its cause, its fix, and the run that showed it.
Runs named "scratch" were plain ngspice decks outside the repository with an ideal stand-in for the bias
block (a PMOS unit diode fed by 5 uA, ideal cascode gate voltages); the others are `signoff sim` runs of the
committed benches, on the schematics.

## CSA starved by its PMOS cascode
- What: the CSA carried 10.7 uA instead of 100 uA; the load PMOS sat in deep triode (V_SD 15 mV).
- Cause: pfet_01v8's threshold is about 1.0 V at L = 0.5..2 um (the kit's model, read from the .op), so a
  PMOS cascode gate at 0.8 V left the cascode in weak inversion.
- Fix: vcasp about 0.27 V at tt (0.14 V at ss_cold), from a replica branch in the bias block.
- Run: scratch .op of csa + feedback + detector at tt, vcasp = 0.8 V.

## CSA input device in triode
- What: gain 28 mV/fC instead of ~60; the input device's V_DS was 53 mV.
- Cause: vcasn = 0.75 V is below V_GS(input) + V_GS(cascode); at 100 uA the input's V_GS is 0.63 V.
- Fix: vcasn tracks V_GS through a replica of the NMOS cascode over a triode device (bias block):
  0.94 V at tt, input V_DS 0.16..0.25 V over the corners.
- Run: scratch pulse deck at tt, vcasn = 0.75 V, then 1.0 V (59 mV/fC, 183 ns).

## Bias noise through the NMOS cascode gate
- What: the bias block gave 31 % of the output noise power at tt (ENC 207 e-); design review R2 asks < 5 %.
- Cause: vcasn was unfiltered. The input device's V_DS of ~0.2 V leaves it a low intrinsic gain, so the
  cascode gate's noise reaches the input almost undivided.
- Fix: vcasn through one 2.5 MOhm xhigh_po segment into 3.2 pF (pole ~20 kHz). Bias share 0.8 %, ENC 174 e-.
- Run: `signoff sim signoff/channel.toml noise --corner tt`, before and after (contributors in post.log).

## Reference current moved with the supply ramp
- What: settle_us 34 us on the 1 ms ramp at ss_cold (row: 20 us).
- Cause: in the plain beta multiplier M2's drain sits at VDD - 1.3 V; DIBL moved Iref 2.7 % over the last
  8 % of the ramp.
- Fix: a cascode on M2 (gate vcn) and a pfet_01v8_lvt core mirror: Iref moves 0.5 % over that range.
- Run: `signoff sim signoff/channel.toml startup --corner ss_cold` on the first bias cut.

## Start-up left dead after a dip to 0 V at ss_cold
- What: after the supply dipped to 0 V and came back, the reference stayed at zero current at ss_cold.
- Cause: charge stored on the core's NMOS gate n1 (~0.39 V) kept the current-sensing start-up convinced
  the reference was alive.
- Fix: a 53 fF MIM from VDD to the sense drain lifts it on every supply rise. Not covered: a reference that
  dies at a constant supply with n1 held near 0.4 V waits for the next supply rise (no bench makes it).
- Run: startup bench, dip-to-0 V run, at ss_cold, on the bias cut without the capacitor.

## Bias stack oscillated in the start-up fixture
- What: the cascode gates shook after start-up in the startup bench's fixture.
- Cause: the fixture's CSA stack closed its DC loop through 20 MOhm without the feedback's bridge
  capacitors or the detector's 1 pF: an uncompensated loop.
- Fix: the fixture carries the feedback's 160 fF bridges and a 1 pF detector capacitor, as the channel does.
- Run: startup bench at tt on the first fixture.

## Operating point voided by an out-of-range sqrt in mismatch samples
- What: 6 of the 10 mismatch samples of the channel bench at tt failed: ngspice printed
  "Error: -29315.3 out of range for sqrt" in a res_xhigh_po body (Rb, the start-up's RST, one feedback
  segment), and signoff voids a run with an error line, although gmin stepping then converged.
- Cause: the first plain Newton iterate of the operating point, from all nodes at zero; the kit's voltage
  coefficient term of the behavioural body is not safe at such an iterate.
- Fix: `.option noopiter` for every simulation (signoff/channel.toml [spice] options): the operating point
  goes straight to gmin stepping. Sample 2 then ran clean.
- Run: `signoff sim signoff/channel.toml channel --corner tt` (samples 2, 3, 4, 5, 8, 9), then the same deck
  with noopiter by hand.

## d_cosim's Icarus run can't follow an .op
- What: in the channel bench the sequencer never ran: "This VVP simulation has already run and can not be
  reused", and the co-simulator reported 0 inputs.
- Cause: the deck ran `op` (to read the baseline) before `tran`; the VVP process is used up by the first
  analysis.
- Fix: one transient only; the baseline is held by a bench track-and-hold of v(out) from the transient's own
  operating point, and vth is set 60 mV above it inside the run.
- Run: scratch run of benches/channel.spice at tt with the stand-in bias.

## A 34-bit d_cosim port lands on the wrong bits
- What: the sequencer's top input bits arrived on the wrong pins.
- Cause: ngspice 45's Icarus shim carries at most 32 bits a port.
- Fix: rtl/tm_cosim.sv declares the 34 input bits as two ports (4 + 30); seen from ngspice it is the same
  one list of 34.
- Run: a d_cosim test deck with one 34-bit port against one with a 32-bit port.
