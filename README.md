# ORALO

ORALO is a 2.4 GHz LC oscillator for the radio of a wearable health patch, on IHP SG13G2. A complementary cross-coupled pair of sg13_lv devices drives the primary of a 1:2 transformer, and its gates are driven from the secondary. The capacitance ratio X = CG/CD of the two windings places the tank's upper resonance at three times the carrier, so the third-harmonic current of the pair flows into the tank's resistance instead of its capacitance. The drain wave then takes the squarish, symmetric class-F shape, and little of the devices' 1/f noise reaches close-in phase noise (Chen et al., "Flicker Phase-Noise Reduction Using Gate–Drain Phase Shift in Transformer-Based Oscillators", Sections III and IV). A 4-bit cap_cmim bank tunes coarsely, an accumulation-mode MOS varactor on both windings tunes finely, and an inverter buffer drives 50 fF per side.

```
                 ibias   code0..3
                   |       |
 vdd ----------- oralo_bias ------- vtop
   feed diode x6 -- R 80k --+-- head segments (18.9, 3.5 and 6.8 units,
   bypass, one-shot         |   the last two steered by code2 and code3
   on ramp and code edges  170 pF to vdd   into vtop or a dump node)
                                     |
          ctd -- rdamp -- ctg   oralo_pair: NMOS gates on gp gn,
          |                      PMOS gates through MIM from gp gn,
         1.1 pF                  biased at 0.2 vtop through rppd
          |                         dp  dn        gp  gn
 oralo_xfmr: drain winding LD (tap ctd) : gate winding LG (tap ctg)
                                    |   |         |   |
 code0..3 --- oralo_bank -----------+---+---------+---+
 vtune ------ oralo_varactor -------+---+---------+---+
                                    |   |
                                oralo_buffer ---- outp, outn (50 fF each)
```

## Results

Every figure below is from the whole run of commit 59b4f56 (`make signoff` in the work tree on 2026-12-25, then `make record`, which wrote the run's records under runs/), simulated in ngspice with the pair, bank and varactor extracted from their layouts and the bias, transformer and buffer as schematics. The sign-off's table calls every row "met on the schematic", because part of the oscillator is still a schematic; no block that is drawn was simulated from its schematic. The model's rows are estimates of the phase-noise model on that extracted core, taken without trim. The corner range covers tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Row | Limit | tt | Corner range | Source | Status |
|---|---|---|---|---|---|
| frequency at code 0 | at most 2.30 GHz | 2.187 GHz | 2.131 to 2.242 GHz | extracted core | met |
| frequency at code 8 (tt only) | 2.40 to 2.48 GHz | 2.442 GHz | | extracted core | met |
| frequency at code 15 | at least 2.60 GHz | 2.765 GHz | 2.750 to 2.778 GHz | extracted core | met |
| output swing, share of vdd | at least 0.9 | 1.041 | 0.998 to 1.041 | extracted core | met |
| peak \|Vgs\| or \|Vgd\|, codes 0, 8, 15 | at most 1.5 V | 1.2114 V | 1.1043 to 1.3305 V | extracted core | met |
| peak \|Vgs\| or \|Vgd\|, codes 3, 7, 11 | at most 1.5 V | 1.2149 V | 1.1052 to 1.3337 V | extracted core | met |
| peak \|Vgs\| or \|Vgd\| over start-up from the supply ramp, codes 0 and 15 (own row) | at most 1.5 V | 1.3531 V | 1.2270 to 1.4340 V | extracted core | met |
| power at code 8 (tt only) | at most 4.8 mW | 2.987 mW | | extracted core | met |
| start-up, codes 0 and 15 | at most 200 ns | 69.4 ns | 50.1 to 150.0 ns | extracted core | met |
| start-up under mismatch, 8 samples at tt | at most 200 ns | 68.7 to 70.7 ns | | extracted core | met |
| supply pushing at code 8 | at most 150 MHz/V | 24.34 MHz/V | 15.04 to 30.72 MHz/V | extracted core | met |
| common-mode envelope 10 ns after a kick, share of the kick | at most 0.5 | below 1e-22 | below 1e-17 | extracted core | met |
| upper-resonance ratio, least | at least 2.85 | 3.008 | 2.983 to 3.031 | extracted core | met |
| upper-resonance ratio, largest | at most 3.15 | 3.027 | 2.989 to 3.061 | extracted core | met |
| ratio at vtune 0.1 V and 1.0 V, least | at least 2.85 | 3.009 | 2.984 to 3.030 | extracted core | met |
| ratio at vtune 0.1 V and 1.0 V, largest | at most 3.15 | 3.033 | 2.993 to 3.070 | extracted core | met |
| head current change when the filter's bypass opens (own row) | at most 0.5 % | 0.306 % | 0.191 to 0.4434 % | bias schematic | met |
| head output noise at 1 MHz, bypass open (own row) | at most 30 pA/√Hz | 18.6 pA/√Hz | 17.1 to 20.4 pA/√Hz | bias schematic | met |
| filter loss at 1 MHz (own row) | at least 20 dB | 37.1 dB | 33.6 to 38.9 dB | bias schematic | met |
| phase noise at 1 MHz, worst of codes 0, 8 and 15 | at most -110 dBc/Hz | -112.23 dBc/Hz (code 15) | -112.91 to -112.12 dBc/Hz (code 15) | model | met |
| phase noise at 1 MHz, code 8 | (the same row) | -114.0 dBc/Hz | -115.4 to -113.2 dBc/Hz | model | |
| 1/f^3 corner, worst of codes 0, 8 and 15 | at most 400 kHz | 220.0 kHz (code 15) | 178.6 to 388.7 kHz | model | met |
| model frequency against the transistors, codes 0, 8, 15 (tt only) | at most 1 % | 0.51 % | | model | met |
| phase noise at 1 MHz, stretch (tt only) | at most -116 dBc/Hz | -112.23 dBc/Hz | | model | missed, stretch |
| 1/f^3 corner, stretch (tt only) | at most 150 kHz | 220.0 kHz | | model | missed, stretch |

The drawn blocks' own rows, from the same run: the pair keeps at least 0.15 V of head-source headroom at ss_cold, and the gate-to-drain ratio of the capacitance steps stays within 0.80 to 0.88 for the bank and the varactor. All three drawn configurations signed off with SIGNOFF PASS. The oscillator's configuration met all 22 of its rows in that run and ended SIGNOFF OPEN, with the planted fault `joined_centre_taps` as its one open item (a listed miss).

The head current's noise no longer sets the phase noise. Its gate line is filtered from a feed diode by 80 kΩ of rhigh and about 170 pF (150 pF of MIM beside the head's own gate of about 20 pF), a pole near 12 kHz at tt. Above the pole the filter resistor's thermal noise and the feed's noise reach the head falling as 1/f^2, so the filter is sized for the 1/f^3 corner rather than for the level at 1 MHz (The head's noise below the offset and the 1/f^3 corner). Below the offset the head's output noise rises to 34 to 88 pA/√Hz at 100 kHz over the three codes and five corners (the model's `.noise` at vtop), and the head's part of L(1 MHz) at code 15 is -120.2 to -121.5 dBc/Hz over the corners. The resistor is bounded by the head's gate current, which flows through it and shifts the head current when the bypass opens, and the MIM by start-up, which is slowest at ss_hot, code 0 (both rows in the table above). After the start-up latch lets go, a start-up boost of three more units of feed diode and sink and a second bypass settles the line with a time constant of about 40 to 50 ns at the ss corners instead of about 100 ns, so start-up at ss_hot, judged against the settled amplitude, takes 150.00 ns (Start-up against the settled amplitude). The boost ends about 250 ns before the bypass opens and never acts after a code edge. A resistor in the MΩ range with the head's own gate as the capacitance, as the plan had it, moves the head current by 1.8 to 2.7 % (The head's gate current and the line filter).

With the head filtered, the pair's PMOS flicker noise set the 1/f^3 corner, because the filter lowered the white part of the phase noise more than the 1/f^3 part: the 52 um / 0.13 um PMOS gave 386.5 to 686.6 kHz, 645 kHz of it at ff_cold, code 0 (whole run of commit cce51ec). The PMOS is now 72.2 um / 0.18 um, the same W/L in 38 fingers of 1.9 um, and both transformer windings have 0.935 of their earlier inductance, which brings the carrier back (The 1/f^3 corner after the head line was filtered). Runs of 0.13 to 0.26 um on the schematic pair are recorded in Attempts on the phase-noise rows. Longer channels cut the PMOS part of the corner further but raise the PMOS bias resistors' noise and the model's frequency error. The corner is now at most 388.7 kHz (ff_cold, code 0), 11.3 kHz inside its limit, and the phase noise at 1 MHz at most -112.12 dBc/Hz (ff_hot, code 15). At ff_cold, code 0, the pair's PMOS alone would put the corner at 316.5 kHz and the head alone at 139.7 kHz. The pair's PMOS bias group (its divider and gate resistors) is the largest part of the level at most corners and codes (25 to 57 %), and the PMOS (13 to 41 %) leads at code 15 at tt and at the fast corners' codes 0 and 15. The head takes 2 to 17 %. The frequency's sensitivity to the head current at 1 MHz is -79.9 to -92.4 MHz/mA at code 15 and -34.1 to -60.4 MHz/mA at code 8, read from steps fitted through the slow mechanisms. A 30 uA modulation of the head current at 1 MHz, tt, codes 8 and 15, agreed with the model within 3.2 % (df/dI check run of commit 05f08de, made on the 40 kΩ / 95 pF filter with the model as it was before commit 8e303d1). The check covers 1 MHz only, and below 1 MHz the sensitivity comes from the fit alone. The attempts to lower the sensitivity are recorded in Attempts on the frequency's sensitivity to the swing, and none was kept.

The PMOS gates are coupled from the gate winding through 14 x 14 um MIMs and biased at 0.2 of vtop by a 20 kΩ over 5 kΩ rppd divider with 8.5 kΩ to each gate, so the NMOS Vgs and the PMOS Vsg no longer share the supply. At ss_cold, code 0, the head source keeps 0.201 V of Vds at the DC point, and every code starts at every corner. The two windings' centre taps are brought out of the transformer and joined through about 0.5 kΩ of rppd in the pair, with 1.1 pF of MIM from the drain tap to vss. The resistor damps the 9 GHz common mode that the joined taps let ring, and the capacitor returns the pair's 2f0 current, which would otherwise skew the drain edges (Common-mode damping skewed the drain edges). Each bank plate has a 1 um NMOS to vss, gated by its bit's switch node, which grounds the plate as the bit turns on, so a code step while the oscillator runs no longer leaves the switch half-conducting. The same pull-downs damp the common mode through the bank's MIMs. The switch gates are driven by 6 um / 12 um inverters, so a switch passes its lossy partly-on range quickly. Still, when every bit turns on at once (the step 15 to 0) the tank loses about half of its amplitude for a few ns, and at one of the four step phases it keeps 0.499 of it against the 0.5 aimed for (code-step run of commit 0fc122c). The attempts are recorded in Attempts on the amplitude dip of the code step 15 to 0, and the miss is listed in `signoff/pending`.

The bank was resized for the drawn blocks' wiring, which lowered the tank by 4 to 9 % when the core was first simulated extracted (Tank frequencies fell 4 to 9 % on the extracted core), and the buffer's first inverter was widened 1.5 times for the least swing at slow transistors and -20 C (Output swing short at slow transistors and -20 C). The tuning bench also prints what the plan asks to watch. The drains' rise-to-fall slew ratio is 1.00 at tt, code 8, with 0.19 and 0.20 of a period near the top and the bottom. The frequency still drifts 0.015 to 0.026 MHz/ns in the window, because the swing moves the bank plates after the powered start. The windings' MOS shares differ by 20 to 25 points against the plan's 3, which is listed in `signoff/pending` with the reason. The drains' top stays at least 9.2 mV below vtop at every corner (codes 7, 11 and 15).

Every record outside CI was rerun on the 0.18 um PMOS: code steps, tuning curves, long start-up, reference noise, df/dI check, crossings of the specification's ranges (every figure held), mismatch (every sample met its rows), noise sources, zero-charge kicks and transformer Q. All of them but the code steps, transformer Q, reference noise and noise sources ran before the bank's switch drivers were widened, which sets how fast a bit switches and moved the code-step run's final carriers by 0 to 2 MHz. Only the long start-up run has been repeated with the 80 kΩ / 150 pF line filter of commit 3e95832 and the start-up boost of commit 59b4f56, at codes 0 and 15. The others have not, and those that run the model used it as it was before commit 8e303d1. `make signoff` of the whole run took 45.9 minutes of wall time and 318.3 CPU-minutes, with no other run on the machine until its last two minutes. The start-up runs now last 600 ns instead of 260 ns and took 790 to 902 s a corner. The CPU and wall times of earlier runs are in the CPU time record.

## Blocks

| Cell | Ports | Content |
|---|---|---|
| oralo | vdd vss ibias vtune code0 code1 code2 code3 outp outn | top level, with estimated wire loads on the tank nets |
| oralo_xfmr | dp dn gp gn ctd ctg | lumped transformer, LD 3.74 nH and LG 14.96 nH differential, k 0.7, Q 10 and 7 at 2.45 GHz, centre taps ctd and ctg brought out |
| oralo_pair | dp dn gp gn ctd ctg vtop vss | NMOS pair (18 um / 0.13 um) on the gate winding, PMOS pair (72.2 um / 0.18 um) coupled through MIM and biased from vtop, the centre taps' damping resistor and the drain tap's capacitor (drawn) |
| oralo_bias | vdd vss ibias code0 code1 code2 code3 vtop | the 50 uA reference diode, a current gain of six into a feed diode, the head's gate line filtered by 80 kΩ of rhigh and 170 pF returned to vdd, a transmission-gate bypass of the filter closed by a one-shot from the supply ramp and for about 450 ns after every edge of any code bit, head segments steered by code2 and code3 into vtop or a dump node, a start-up latch that compares the line with the reference, a start-up boost (three more units of feed diode and sink and a second bypass, from the supply ramp until about 150 ns after the latch lets go), vtop and supply decoupling |
| oralo_bank | dp dn gp gn code0 code1 code2 code3 vdd vss | binary MIM-switch-MIM bits on both windings in the ratio X, the fixed drain capacitance, drivers, plate bias and a pull-down on every plate that grounds it as its bit turns on (drawn) |
| oralo_varactor | dp dn gp gn vtune vss | sg13_hv_svaricap groups on both windings in the ratio X, wells on vtune (drawn) |
| oralo_buffer | dp dn outp outn vdd vss | per side a MIM coupling capacitor, a self-biased inverter and an output inverter |

A code bit at 1 removes its capacitance, so the frequency rises with the code. vtune is held at 0.6 V by the loop, and its fine range is 0.1 V to 1.0 V.

The drawn blocks are built from the kit's device generators by the Magic scripts under `layout/` (`make layout`), and each has its own configuration of kind analog with one row on that block alone: `signoff/oralo_pair.toml` (head-source headroom at the pair's DC point), `signoff/oralo_bank.toml` and `signoff/oralo_varactor.toml` (the gate-to-drain ratio of their capacitance steps). Every configuration simulates the three drawn blocks from netlists extracted from their layouts, and the other blocks from their schematics. The pair and the bank are extracted by Magic through `layout/merged_extracted.py`, which merges parallel fingers into one device with m and keeps Magic's wiring capacitance, so the transient benches run about as fast as on the schematics. The varactor has its own extracted netlist, made by `layout/varactor_extracted.py`, because Magic's extraction does not serve the kit's varicaps. The estimated wire loads of the top level (between the blocks) stay in `circuits/oralo.sp`, and no block holds estimated loads of its own. Plots of the layouts are under doc/layout.

## Tools and use

The project needs ngspice 45, Magic 8.3, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and klayout (installed into `build/venv` from PyPI), and the sign-off command `signoff`, which is installed on the machine and judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the tuning bench at the typical corner and prints the frequency at codes 0, 8 and 15, the output swing and the power, read from the row lines of `signoff sim`, with the blocks that `signoff/oralo.toml` simulates extracted named as the source |
| `make layout` | draws the pair, bank and varactor into build/layout and writes their extracted netlists |
| `make test` | runs the unit tests, builds the layouts, runs `signoff run` whole on every configuration in signoff/, and prints `signoff/pending` |
| `make codestep` | steps the code 7 to 8, 8 to 7, 0 to 15 and 15 to 0 in the running oscillator at tt, each at four phases of the carrier (sixteen runs, `JOBS` at a time, 8 by default), and writes runs/codestep.md |
| `make startup-long` | runs the start-up bench at codes 0 and 15 for 900 ns at every corner, so the filter's bypass opens inside the run, and writes runs/startup_long.md |
| `make crossings` | runs the tuning, startup, common-mode, tank and pair benches at the crossings of the specification's ranges in tools/crossings.toml |
| `make plots` | redraws the layout plots under doc/layout |
| `make tuning-curves` | runs every code over vtune 0.1 to 1.0 V at tt, and codes 7 and 8 at the other corners, and writes runs/tuning_curves.md and .csv |
| `make model-null` | runs the model's kick train with zero charge at code 15 beside a normal one and writes runs/model_null.md |
| `make df-di-check` | pulls a 30 uA sinusoid at 1 MHz from vtop at tt, codes 8 and 15, runs the model at tt, and writes runs/df_di_check.md, which compares the carrier's modulation with the model's df/dI |
| `make reference-noise` | runs the model at `REFERENCE_CORNER` (ff_hot by default), code 15, without and with a white noise of `REFERENCE_PA` pA/√Hz (13.35 by default, the least level that the whole run of commit 893c955 printed as costing 0.5 dB, at ff_hot, code 15) in the reference current at ibias, and writes runs/reference_noise.md |
| `make xfmr-q` | runs the model and the start-up bench at ss_hot, code 0, on a copy with both transformer Q 20 % lower, and writes runs/xfmr_q.md |
| `make mismatch` | runs 32 mismatch samples of the start-up bench at ss_cold, code 0, and of the tank bench at tt, and 8 of the model at tt, and writes runs/mismatch.md |
| `make noise-sources` | finds each device's share of the unpowered tank's .noise at every corner and checks the poly resistors' noise, and writes runs/noise_sources.md |
| `make datasheet` | redraws the datasheet's plots under doc/datasheet from the records under runs/ |

`bash .ci/run` installs what is missing and runs `make test`, as CI does. After a whole run, `make record` writes runs/figures.md (every bench's figures at every corner, and the run times), runs/signoff_table.md, and the model's runs/model.md, runs/model_spectrum.csv and runs/model_isf.csv from the run's output. The planted faults are `gate_winding_inductance` in signoff/oralo.toml, which gives the gate winding the drain winding's inductance and must fail the least upper-resonance ratio, `head_mirror_doubled` in the same file, which enters the always-on head segment with twice its fingers and must fail the model's frequency row, `bypass_gates_swapped`, which swaps the gate signals of the filter bypass's two halves so the filter is shorted in normal operation and must fail the bias bench's head-noise row, `joined_centre_taps`, which wires the gate winding's tap to the drain winding's and is meant to fail the common-mode row, and `pair_coupling_mim_size` in signoff/oralo_pair.toml, which draws the coupling MIMs 13 um square and must fail LVS. Since the bank's plate pull-downs damp the common mode as well, `joined_centre_taps` passes the common-mode row, and it stands in `signoff/pending` as a listed miss.

The reference manual of the IP, with every row's figure, corner, source and run, the tuning curves, the model's spectra and ISFs, the special cases and the layouts, is doc/datasheet.rst.

## Phase-noise model

The model (`benches/model.py`, with `oralo/isf.py`, `oralo/phase_noise.py` and `oralo/noise.py`) estimates the phase noise at 1 MHz and the 1/f^3 corner from the extracted core, with no trim. At each corner it first runs the oscillator for 30 ns from the powered DC point at codes 0, 8 and 15 and at vtune 0.65 V, which gives the transistors' frequencies, Kvco and the presets. For each modelled code one transient then starts with the drains and gates at their running common mode and the bank plates, wells and PMOS bias preset, waits until the carrier drifts less than 0.001 MHz/ns (printed), and carries 16 charge kicks of a few per cent of q_max at each fast node (dp, gp and the PMOS gate), 3 ns apart at stepped phases. Every kick's lasting phase step comes from one least-squares fit of the run's own zero crossings, with the drift and each kick's amplitude recovery fitted out, and gives the ISF as a Fourier series. The same run then steps a current into vtop and, 80 ns later, into the PMOS bias, and waits 40 ns. The frequency after each step is fitted with two exponentials, which gives the settled change and the time constants (printed), and the fit gives the node's sensitivity K(f) at every frequency the model needs. The head settles in two parts, most of it within a few ns and the rest in tens of ns, while the head gate's Miller kick drains through the diode, so a read 10 ns after the step comes out low. A slower part through vtune's loop filter, with a time constant of hundreds of ns, is not waited for. `make df-di-check` compares the fitted df/dI with a modulation of the running oscillator at 1 MHz only (Head-current sensitivity against a 1 MHz modulation), so below 1 MHz the sensitivity rests on the fit alone. `.noise` at 16 operating points along one cycle, with the fast nodes and vtop held, gives every generator's density into each fast node and the cross densities between the nodes of a winding, at the carrier and at two low octaves that split off the 1/f part. The slow nodes (the head's current into the held vtop, the PMOS bias and the two varactor wells) are read by `.noise` at ten points a decade from 1 kHz to 1 MHz. Each slow node adds |K(f)|^2 S(f) / (2 f^2) to L(f), with K(f) from its step's fit for the head and the PMOS bias and Kvco for the wells, and its white floor (its generators not named as flicker, read at 1 MHz) counts in the white phase diffusion D. D is the sum over generators of half the period mean of h·X·h, with the slow nodes' floors added. L(f) is the Lorentzian of D (amplitude-to-phase noise reference, Section 2.4) plus the rest, which is the fast nodes' 1/f^3 part and each slow node's spectrum above its floor. The 1/f^3 corner is read on L(f) itself, at the highest frequency where the rest reaches the Lorentzian. The model writes L(f) from 10 kHz to 100 MHz to its spectrum record, and above 1 MHz it takes the rest to fall as 1/f^3. The model's own frequency comes from the tank bench's block simulations at the same corner, solved with the transformer's inductance matrix, and is compared with the transistors at codes 0, 8 and 15. The bench also splits L(1 MHz) of each code by device group (transformer, pair NMOS, pair PMOS, PMOS bias, the pair's other parts, head, bank, varactor and buffer), with the Lorentzian shared in proportion to each group's diffusion and the rest by each group's own, so the groups add up to the total. Each modelled code runs in its own folder and its own one-thread ngspice process, three at a time, and the block simulations take the first free slot. The tests under tests/test_isf.py and tests/test_phase_noise.py check the fit and the equations on signals with known answers, and one of them runs a white source behind one RC pole in ngspice and checks the corner against its closed form.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| tuning | deck, `benches/tuning.sp` | the whole oscillator at codes 0, 3, 7, 8, 11 and 15 with vtune at 0.6 V. It prints the pair block's current (read at the head) and the head's Vds at the DC point, and from the oscillation the frequency and its drift, output swing, largest \|Vgs\| or \|Vgd\| of every sg13_lv device, power, the head source's least Vds, vtop less the drains' common mode and less their top, and at codes 0, 8 and 15 the drain's rise-to-fall slew ratio and the shares of a period within 5 % of its top and bottom |
| startup | deck, `benches/startup.sp` | codes 0 and 15 from the start of a 10 ns supply ramp, with the tank's thermal noise injected into each drain as independent seeded random currents, held 50 ps a sample and sized from `.noise` at one drain at the code's carrier frequency, so both the differential and the common mode are seeded. Each run lasts 600 ns, past the opening of the line filter's bypass, and the final amplitude is the mean over the last 20 ns, taken only when the amplitude moves by less than 0.2 % over the last 100 ns |
| pushing | deck, `benches/pushing.sp` | code 8 at 1.08, 1.20 and 1.32 V with vtune held at 0.6 V |
| common_mode | deck, `benches/common_mode.sp` | codes 0 and 15, equal 10 fC kicks into both drains with no differential seed; the common-mode envelope is fitted while the differential mode is still small |
| bias | deck, `benches/bias.sp` | a second bias block beside the oscillator, its vtop held at the oscillator's DC level, at codes 0 and 15: the head current with the filter's bypass forced closed and open (two DC points), the head's output noise into the held vtop at 1 MHz with the bypass open (.noise, every device of the block counted), and the filter's loss at 1 MHz from the feed diode to the line (.ac) |
| model | command, `benches/model.py` | the phase-noise model at codes 8, 0 and 15, described below; the rows take the worst code |
| tank | command, `benches/tank.py` | each block driven with the running swings at 2.45 GHz, its fundamental charge turned into the tank's capacitance matrix, and both resonances solved with the transformer's inductance matrix at all 16 codes and three vtune settings. A second run of every block with the kit's MIM and wiring capacitance 5 % higher gives each winding's MOS share at codes 0, 8 and 15, and a third with the drain and gate swings 4 % larger gives the carrier's change with the drain amplitude (df/dA) and each block's share of it at the same codes |

The tuning, pushing and common-mode decks start from the powered DC point, so the bank plates and the PMOS bias begin at their DC values, and a 50 uA, 200 ps current kick at 1 ns starts the oscillation. Tuning and pushing measure over 60 to 80 ns. The swing still moves the bank plates, so the frequency drifts slowly over that window (printed, see Results). The startup deck keeps the supply ramp and the real settling, and starts from the injected noise alone.

The `.noise` that sizes the start-up noise runs at the deck's operating point at t = 0, where the supply is still off, so it is the noise of the unpowered circuit. With the kit's default the varicap's accumulation-layer noise is taken from its zero-bias conductance, which the card's mobility exponent inflates many times at 85 C, so every bench that uses `.noise` sets racnoise 2 on both varicap groups (doc/notes/varicap-noise-hot.md, runs/noise_sources.md).

Every bench feeds vdd through 2 Ω and 1 nH, ibias from a 50 uA source with 1 MΩ in parallel, vtune from 0.6 V through a loop-filter impedance, and the codes through 1 kΩ. Each output carries 50 fF. The measurement scripts under `oralo/`, `benches/` and `tools/` are tested under `tests/`.

The kit's varicap model has a well-to-substrate diode whose built-in potential falls below zero above about 50 C, so every bench holds that one junction at 27 C (doc/notes/varactor-well-diode-hot.md).
