# Hemla

Hemla is a low-noise amplifier for the 5.15 to 5.35 GHz band on IHP SG13G2, built for the receiver of an industrial wireless sensor node. It is an inductively degenerated cascode that runs from 1.08 to 1.32 V at -40 to 105 C. The input device is sized toward simultaneous noise and input match, a constant-gm reference biases it through a cascoded replica mirror and a 20 kohm rppd feed, and an L-match brings the drain tank to 50 ohm. Every testbench holds the die in its package: vdd on a bond wire, the die's ground on four downbonds and Ls's return on two more. rfin and rfout are driven and loaded in 50 ohm at their pads, so every S-parameter and noise figure is referred to the pads. A bond wire on rfin or rfout detunes the input and output match, so the package or the board must match it out.

```
rfin -|pad+ESD|- Cin - Lg -+- gate - M1 - M2 -+- drain - out_match -|pad+ESD|- rfout
                           |        |   (vcas)  |          (Cs)
                       rppd feed    Ls   Rdamp  Ld
                           |        |     |     |
                      bias_mirror   |    Ccas --+-- vdd -- bond wire, 1 nH and 0.5 ohm -- supply
                           ^ ibias  |
                        cgm_ref    lsret -- two downbonds, 0.2 nH and 0.1 ohm -- board

die's vss (pads, supply decap, substrate) -- four downbonds, 0.2 nH and 0.1 ohm -- board
```

Lg, Ls and Ld are lumped coils with Q = 10 at 5.25 GHz (`models/coil.sp`), with Lg 2.4 nH, Ls 0.375 nH and Ld 2.15 nH. Every figure assumes that Lg, Ls and Ld are not coupled. A small coupling between Lg and Ld makes the amplifier potentially unstable and detunes the input match, so place these two coils apart. The source degeneration is the Ls coil plus lsret's bond, 0.575 nH in all. The pads with the kit's 2 kV ESD diodes (`models/pad.sp`), the 50 ohm ports and the package (`models/package.sp`) belong to the testbenches. The package holds the supply bond wire and the downbonds of the die's vss and of lsret, whose values (`lground`, `rground`, `lret`, `rret`) a run can set. lsret carries Ls alone. The cascode gate's bypass Ccas returns to vdd, where Ld returns the drain current, through about 25 ohm of rppd (Rdamp). On lsret's bond it made M2's gate inductive above 5.6 GHz and the amplifier potentially unstable (`doc/failures/lsret-bond-stability.rst`).

| Port of `lna` | Use |
|---|---|
| rfin, rfout | RF input and output, matched to 50 ohm at their pads, DC blocked on the die |
| vdd | supply, 1.08 to 1.32 V |
| vss | the die's ground and substrate, bonded down to the paddle |
| lsret | return of Ls, bonded to the paddle on its own two downbonds |

Every block is drawn by its own script in `layout/` with the kit's PCells and extracted by signoff, and every testbench simulates the extracted netlists: the core (`lna_core`: the cascode pair, the bias mirror, the vcas stack with Rdamp and Ccas, Cin and the supply decoupling), the constant-gm reference (`cgm_ref`) and the output match (`out_match`).

![The drawn core, 266 by 219 um](doc/lna_core.png)

In the core, M1 (60 fingers of 5 um) and M2 (80 fingers of 2 um) lie side by side in the middle of a substrate ring, with the replica Mb and its cascode Mbc at M1's left end and the vcas stack at M2's right end. M1's gate bars carry a Metal2 bus each, with a Via1 at every finger, and the gate port leaves from the middle of the lower bus, 0.90 ohm from the fingers at the high-resistance corner. M1's strips are strapped on Metal2 over half their length, its source plate lies under the lower half and leaves through a window right of the gate feed, and the mid bar runs on Metal3 to Metal5 over the upper half to M2. M2's strips stay on Metal1 alone, because a strap beside every drain strip couples the drain to the mid node and made the cascode oscillate (`doc/failures/core-strap-coupling.rst`). At the highest core current of any corner or sample, 11.0 mA at ff_hot (`doc/runs/current_ff_hot_20.txt`), no strip, bar or cut carries more than the kit allows, and `make layout` prints each path's resistance and current density. A merged-diffusion cascode was drawn as well and gave 0.2 dB less S21 (`doc/runs/merged_cascode.txt`). Cin is at the lower left inside its own ring of substrate ties, Rfeed runs down between two tie strips, Cbias sits left of the pair, Rdamp above the vcas stack and Ccas right of the pair, with its bottom plate led up to the top plates of the supply decap, which are vdd. The supply decap (eight 5 pF units, six of them behind the rppd snubber) fills the top, with tie strips in every gap, and a Metal5 strap takes the undamped units' bottom plates and the vss port down to the ring. Metal5 covers 57.85 % of the cell, under the kit's 60 % (`doc/runs/density.txt`).

![The replica, M1 and the start of M2, with the gate buses and the source window](doc/lna_core_pair.png)

Mb is four fingers of 3.8 um between two shorted dummy fingers at M1's 0.51 um pitch, so each of its fingers has a gate on either side, as M1's inner fingers have, and its even finger count runs half its current each way, as M1's does. Mbc has its own island. The kit's transistor model has no terms for these surroundings, so no simulation shows them. Over 300 mismatch samples at tt with every block drawn, the supply current's sigma is 2.5 % of its mean, against 3.7 % on the first drawing, and the worst sample draws 9.46 mW (`doc/runs/mismatch_tt_300_drawn.txt`).

![The drawn reference, 99 by 23 um](doc/cgm_ref.png)

In the reference, the K = 8 NMOS pair sits in two identical rows of XMN2 half, XMN1, XMN2 half between shorted dummies, so both devices share one centroid, with R1 on the left between two dummy strips. The PMOS mirror above is nineteen two-finger units in one diffusion, XMP1 and XMP2 placed symmetrically about the middle among XMP3's units, with a dummy at each end, inside an ntap ring. The start-up devices sit at the right.

![The drawn output match, 21 by 31 um](doc/out_match.png)

The output match is Cs, a MIM whose top plate is fed from the drain line and whose bottom plate leads to rfout on TopMetal1, so its substrate capacitance sits beside the pad instead of in the Ld tank. A ring of substrate ties surrounds it.

An analytical model (`hemla/model.py`) rebuilds the noise figure, the input impedance and IIP3 from block simulations of the same netlists at each corner, and its noise figure agrees with the extracted blocks' within 0.090 dB at every corner (`doc/runs/signoff_hemla.txt`). Its blocks hold the die's vss and lsret on the board, because a chain of two-ports has no node to share, so its S21 read 0.43 dB (schematic) to 0.71 dB (extracted core) above the packaged amplifier's at tt before lsret had its bond, and its NF now differs from the transistors' by up to 0.090 dB where it differed by 0.007 dB (`doc/failures/model-package-ground.rst`). The [datasheet](doc/datasheet.rst) collects every figure over the corners, with plots to 40 GHz, the two-tone IIP3 beside the model's, the model's error budget over supply and temperature, and Touchstone files with noise parameters. `make datasheet JOBS=7` wrote it on 2026-12-25 on commit a1fe382, with every block drawn and vdd, vss and lsret on their bonds; its prose was later edited to match the generator's, without a rerun, and its figures are unchanged.

## Results

Every figure below comes from `signoff run signoff/hemla.toml`, run on 2026-12-25 (`doc/runs/signoff_hemla.txt`), with every block extracted from its layout and vdd, vss and lsret on their bonds. The typical column is the tt corner (1.2 V, 27 C). The worst column is the worst of the five corners, or of the 20 mismatch samples where the row has samples.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| S21 across the band | at least 9 dB | 12.06 dB | 11.33 dB | ss_hot |
| NF at 5.25 GHz, 290 K source | at most 4.0 dB | 1.89 dB | 2.47 dB | ss_hot |
| S11 across the band | at most -10 dB | -14.3 dB | -12.5 dB | ff_hot |
| S21 change from -40 to 105 C | at most 2 dB | 0.10 dB | 0.23 dB | ff_hot |
| Supply power (mismatch, 20 samples) | at most 10 mW | 8.90 mW nominal | 9.29 mW | tt sample 7 |
| IIP3 across the band (model) | at least -12 dBm | 8.41 dBm | 2.42 dBm | ss_hot |
| NF at typical (stretch) | at most 3.0 dB | 1.89 dB | | tt |
| S22 across the band (stretch) | at most -10 dB | -18.1 dB | -11.7 dB | ss_cold |
| Tone gain at typical | at least 9 dB | 12.09 dB | | tt |
| Tone gain, every corner | at least 9 dB | 12.09 dB | 11.39 dB | ss_hot |
| Rollett K, 0.1 to 20 GHz | at least 1 | 1.068 | 1.055 | ff_hot |
| Rollett \|Delta\|, 0.1 to 20 GHz | at most 1 | 0.9972 | 0.9973 | ss_hot |
| Supply current after start-up | at least 2.5 mA | 7.42 mA | 4.74 mA | ss_cold |
| Start-up time from the zero-current state | at most 20 us | 0.27 us | 0.33 us | ss_cold |
| Start-up current, mismatch | at least 2.5 mA | | 7.15 mA | tt sample 18 |
| Model NF against transistors | at most 0.3 dB | 0.053 dB | 0.090 dB | ss_hot |
| S21 against the plan's 11 dB budget (own row) | at least 11 dB | 12.06 dB | 11.33 dB | ss_hot |
| Model NF at 5.25 GHz (own row) | at most 4.0 dB | 1.94 dB | 2.56 dB | ss_hot |
| Edwards and Sinsky's mu, 0.1 to 20 GHz (own row) | at least 1 | 1.00003 | 1.00002 | ff_cold |
| mu from 3 to 20 GHz (own row) | at least 1.02 | 1.040 | 1.033 | ff_cold |
| K from 20 to 40 GHz (own row) | at least 1 | 1.005 | 1.005 | ff_cold |
| mu from 20 to 40 GHz (own row) | at least 1 | 1.053 | 1.049 | ff_hot |
| K, one downbond on each return (own row) | at least 1 | 1.033 | 1.028 | ff_hot |
| mu from 3 to 20 GHz, one downbond on each return (own row) | at least 1 | 1.029 | 1.018 | ff_cold |
| Drain kick, swing at 4 to 5 ns over the first ns (own row) | at most 0.05 | 1.1e-3 | 1.3e-3 | ss_hot |
| Reference loop, return ratio from 1 kHz to 10 GHz (own row) | at most 0.6 | 0.433 | 0.443 | ss_hot |

Each block also has its own configuration, which signs off its layout (DRC in the kit's deck, LVS, extraction) with one row on that block: `signoff/lna_core.toml` the noise figure (2.47 dB worst, ss_hot), `signoff/cgm_ref.toml` the supply current after start-up (4.74 mA worst, ss_cold) and `signoff/out_match.toml` S21 (11.33 dB worst, ss_hot), each at every corner (`doc/runs/signoff_lna_core.txt`, `signoff_cgm_ref.txt`, `signoff_out_match.txt`).

Sign-off extracts capacitance only. `make resistance` extracts the core with its wiring resistance as well (`doc/runs/resistance.txt`): NF rises by 0.14 dB at tt and 0.19 dB at ss_hot, to 2.03 and 2.66 dB, and S21 falls by 0.24 and 0.32 dB. Rerunning that deck with one net's wiring shorted at a time puts most of the NF in the gates of M2 (0.07 dB at ss_hot) and M1 (0.05 dB) and most of the S21 in the mid node between them (0.16 dB), the 20 ohm Via1 and Via2 cuts of M2's short fingers. The first drawing of the core lost 0.67 dB of NF and 1.2 dB of S21 to its wiring. The NF with wiring stays above its 2.0 and 2.6 dB budget (pending: nf-wiring).

The circuit makes the stability margins, with vdd, vss and lsret on their bonds. The specification's rows run from 0.1 to 20 GHz, where mu's least value sits at 0.1 GHz: Cin and Cs block the ports there, mu is 1/\|S22\|, and below about 2.5 GHz the blocking capacitors hold it near 1 in any design. The own row from 3 to 20 GHz, where S21 is above 0 dB, holds mu at 1.02 and reads at least 1.033. K's least value from 0.1 to 20 GHz lies at the top of that sweep, and the sweep now runs on to 40 GHz, where K falls to 1.005 and mu stays at 1.049 or more. There \|S21\| and \|S12\| are both near 0.85, because the input and output pads share the die's vss and its downbonds couple them almost without loss, a reciprocal path that brings K toward 1 from above (`doc/failures/package-ground.rst`). With one downbond lifted on each return (0.4 nH and 0.2 ohm on the die's vss and on lsret), K is at least 1.028 and mu from 3 to 20 GHz at least 1.018 at every corner. Rdamp's 25 ohm is what holds that case: on the core as first drawn, K fell to 0.92 there at 20 ohm (`doc/runs/rdamp_scan.txt`), and the redrawn core with Rdamp shorted reads K 0.37 to 0.53 near 10 GHz (`doc/runs/rdamp_redrawn.txt`). The planted fault that returns Ccas to lsret again reads K 0.44 to 0.56 on every bond (`doc/runs/signoff_hemla.txt`).

The kick testbench puts a 100 ps, 0.5 mA pulse into the drain and compares the drain's swing from 4 to 5 ns with that of the first ns. It runs once with both ports in 50 ohm, and once with them in lossless inductors, 5.25 nH at rfin and 1.96 nH at rfout: the source and load that gave the Ccas-on-lsret fault its largest output and input reflection at its least K on the core as first drawn (0.173 at 9.26 GHz, ss_cold, one downbond lifted on each return, `doc/runs/kick_terminations.txt`). In 50 ohm the kick reads 6e-8 to 2e-6 on the intact design and on the fault alike, at every corner on both bond values, so that run shows only that the amplifier rings down between 50 ohm ports and cannot see a potential instability. Between the inductors the intact redrawn design reads 7.4e-4 to 1.3e-3, while the fault oscillates and the kick row catches it at every corner (`doc/runs/signoff_hemla.txt`; the first drawing's runs on both bond values are in `doc/runs/kick_fault.txt`). The reactive run shows that this one pair of terminations does not make the amplifier oscillate. It cannot show that no other passive source and load will, which is what K and mu show. Only the die damps the inductors' resonances with the pads, so a stable amplifier would fail the row if any of its ringing decayed with a time constant above about 1.3 ns.

Stability costs noise. Rdamp's thermal noise sits in M2's gate, and the noise figure at tt is 1.89 dB against 1.74 dB for the old circuit on the same package (`doc/runs/package_lsret_baseline_noise.txt`) and 1.68 dB signed off with lsret on the board. That is more than the 0.1 dB that the re-derivation aimed at (pending: nf-bond-damping). Lg, Ls and Ld were re-derived on the redrawn core with every bond in place (`doc/runs/coils_redraw.txt`): Ld at 2.15 nH holds S22 at -11.7 dB at ss_cold where 2.2 nH buys 0.03 dB of S21 for 1.1 dB of S22, and Ls at 0.375 nH leaves the 11 dB S21 row 0.33 dB of margin. The input shares its match with the second band, so S11 is recorded up to 5.825 GHz: at most -11.24 dB (ff_cold), short of the -12 dB aim, which Ls at 0.4 nH would reach for 0.1 dB of S21 (figure s11_5g825_max_db of the sp bench in the sign-off run, extracted, `doc/runs/corners_drawn.txt`). Narrowing Mdiode to 0.8 um raised vcas for M1's drain, which took S21 at ff, 1.08 V and 105 C from 10.72 to 11.11 dB (`signoff sim signoff/hemla.toml sp --corner ff_hot --at vdd=1.08`, extracted, 2026-12-25, `doc/failures/core-redraw-margins.rst`; pending: headroom-m1).

The model rows come from the model bench, whose parameters are block simulations of the extracted core at each corner. Its IIP3 reads above a two-tone transient on the whole amplifier with the extracted core (`make twotone`, `doc/runs/twotone.txt`), which fits the phasors of the third-order products to a A^3 + b A^5 over the tones that stand 20 dB above the run's numerical floor, and takes IIP3 from the cubic term. It gives 2.67, -0.42, 2.14, 0.77 and 4.10 dBm at tt, ss_hot, ss_cold, ff_hot and ff_cold on the redrawn core, against the model's 8.41, 2.42, 9.56, 4.91 and 11.74 dBm. The model holds the drain at AC ground and leaves out M1's nonlinear gate charge (`doc/failures/model-iip3-optimistic.rst`), so design with the two-tone figures. Both meet the row. The textbook input impedance Rg + Rcoil + gm Ls/Cgs + jw(Lg + Ls) + 1/(jw Cgs), with Cgs taken as M1's effective input capacitance inside the cascode (534 fF), read 73 + j36 ohm looking into Lg at tt, against 42 + j22 ohm simulated and 41 + j23 ohm from the model's block cascade, both on the blocks' ideal ground (`make model`, extracted core, `doc/runs/model_tt.txt`, on the circuit before lsret had its bond). The textbook line puts all of that capacitance between gate and source, takes gm at DC and leaves out the drain's loading. The design review traces the gap to those three, and the model's form that prints each of them is pending (model-fet-equations).

The nominal supply power (8.90 mW) is from the startup testbench at tt, above the 8.5 mW aim and within the 9.0 mW that the 11 dB S21 row on every bond may take, and the highest core current of any corner or sample is at ff_hot: 11.37 mA of supply current nominal, 11.77 mA in the worst of 20 samples (`doc/runs/current_ff_hot_20.txt`). |Delta| peaks at 0.1 GHz, where Cin and Cs block both ports and S11 and S22 approach 1. The start-up time is taken from a release of the reference from its zero-current state with the supply present, so a start-up that never conducts reads 1000 us (`doc/failures/startup-time-from-ramp.rst`).

Only SIGNOFF PASS is signed off. `signoff run` ends SIGNOFF PASS on all four configurations: `signoff/hemla.toml`, where every row holds at every corner and all seven faults are caught, and `signoff/lna_core.toml`, `signoff/cgm_ref.toml` and `signoff/out_match.toml`, where each drawn block passes DRC, LVS and extraction and its own row holds. `signoff/pending` lists the parts of the plan not built yet (the model from the FET's equations, the datasheet for integration, the second band and the enable) and the design targets that are still short, each with its figure and reason: Ropt through Lg, M1's headroom at the hot corners and crossings, the noise that Rdamp costs, the noise that the core's wiring resistance adds, the replica cascode at the cold crossing, and the model's IIP3 against the two-tone run and its ground on the package.

## Getting started

You need the `signoff` command, which is the project's sign-off tool, ngspice 45, KLayout with its Python support, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, pytest, the klayout module, matplotlib and scikit-rf (`requirements.txt`). On a fresh machine two commands do all the work:

```
make typ      # installs the Python packages, draws the core, then S-parameters, noise and supply current at tt
make check    # the tests, the layout rules, then signoff on each configuration in signoff/
```

Both install the Python packages of `requirements.txt` with pip first (`make requirements`), as CI does.

`make check` prints `signoff/pending` after the sign-off runs. CI runs `.ci/run`, which installs what is missing and then calls `make check`. Neither the specification nor this amplifier has logic, so there is no logic testbench and no OpenROAD flow.

## Make targets

| Target | What it does |
|---|---|
| `make sizing` | Sweeps M1's width and the core current (up to what the power row's worst mismatch sample allows), fits Fmin, Rn and Zopt through the lossy Lg from .noise at seven source impedances, and prints the width. It then fits the whole amplifier at rfin on the schematic and on the extracted core, and solves Ls and Lg for Zin = 50 ohm through `signoff sim`. |
| `make typ` | Runs the sp, noise and startup testbenches at tt through `signoff sim` and prints their figures (about 40 s). |
| `make corners` | The same at ss_hot, ss_cold, ff_hot and ff_cold. The sp testbench gives Rollett K, \|Delta\| and mu from 0.1 to 20 GHz, mu from 3 to 20 GHz, and K and mu from 20 to 40 GHz, each with its frequency, and runs again with one downbond lifted on each return for the rows that ask for it (about 1 minute). |
| `make sweep-temp` | NF, S21 and S11 in 5 C steps from -40 to 105 C at tt, through `signoff sim --at temp=...`. |
| `make model` | Runs the model bench at tt through `signoff sim`, then reruns its blocks on that netlist and prints the full report: the device block's noise parameters, each block's share of the noise factor, Zin from the equation beside the block cascade and the simulation, IIP3 across the band, and the error budget of NF and S21 at 1.08 and 1.32 V and -40 and 105 C. It writes `build/model/model.json`. |
| `make datasheet` | Runs every testbench and the model at every corner through `signoff sim`, then writes `doc/datasheet.rst`, its plots in `doc/plots/` and a Touchstone file with noise parameters for each corner in `build/touchstone/` (3.5 minutes with `JOBS=7` on 2026-12-25, model and layout included). |
| `make twotone` | A two-tone transient on the whole amplifier at the five corners, at five powers from -30 to -18 dBm a tone, each run again at reltol=1e-5 to measure its numerical floor. IIP3 comes from the cubic term of a fit of the IM3 phasors to a A^3 + b A^5 over the points 20 dB above their floor, with the model's IIP3 beside it. A corner without such a fit is printed as unmet, and the target then fails (22 minutes with `JOBS=7` on a fresh clone on 2026-12-25, and 54 with `JOBS=4` on a shared machine the same day). |
| `make layout` | Draws every block with its script in `layout/` into `build/gds/` with the kit's PCells, prints each path's resistance and current density, and writes the pictures in `doc/`. |
| `make rules` | Measures LU.b, the wide-line spacing of Metal1 to Metal5 and TopMetal2, and Metal5's density (M5.k) on every drawn block (`layout/rules.py`). |
| `make density` | Runs the kit's density deck on every drawn block and prints each layer's density. The minima need the chip's fill, so the deck's run fails on them. |
| `make resistance` | sp and noise at tt and ss_hot with the core extracted with capacitance only and with resistance, then the resistance run again with each net's wiring shorted in turn (`python3 -m hemla.wiring`). |
| `make requirements` | Installs the Python packages of `requirements.txt`; every target that runs Python depends on it. |
| `make test` | pytest on `tests/`. |
| `make check` | `make test`, `make rules`, then `signoff run` on every configuration in `signoff/`. |

`make typ`, `make corners` and `make sweep-temp` simulate exactly what signoff simulates, so lna_core is its extracted netlist there. Each long target says what it runs and about how long it takes. Set `JOBS` to run more simulations at once (default 2). The kick and loop testbenches run only in sign-off, or by name: `signoff sim signoff/hemla.toml kick loop --corner tt`.

More scripts record design runs, and their outputs are in `doc/runs/`:

| Command | What it records |
|---|---|
| `python3 -m hemla.coils` | Lg and Ls for Zin = 50 ohm at 5.25 GHz on the extracted core, then S11, S21 and S22 on both views at every corner |
| `python3 -m hemla.crossings NAME` | Operating points, S-parameters, noise and start-up at a crossing of process, passives, supply and temperature |
| `python3 -m hemla.idle NAME` | The start-up's kick node and XMS1's share of the reference's current once it runs, at a crossing or corner |
| `python3 -m hemla.sizing --zin-study 450` | What caps the largest Re(Zin): each candidate taken out alone at one width |
| `python3 -m hemla.oppoint --corner ss_hot` | Id, Vgs, Vds, Vdsat, gm and gds of every transistor on the schematic |
| `python3 -m hemla.views` | S11, S21 and NF with M1 and M2 in the default and `pre_layout=0` views |
| `python3 -m hemla.damping RUN` | NF, S21, S11, K and mu with Rdamp at other values, on copies of the run folders of a `signoff sim ... sp noise` run |
| `python3 -m hemla.kick FOLDER` | The lossless source and load that make a two-port's output and input reflection largest at its least K, from an sp run folder, as inductors or capacitors |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file: `cascode.sp`, `bias_mirror.sp`, `lna_core.sp`, `cgm_ref.sp`, `out_match.sp`, and the top level `lna.sp` |
| `models/` | The coil, pad and package models used by the testbenches |
| `benches/` | ngspice testbenches: `sp`, `noise`, `drift`, `tone`, `startup`, `kick`, and `twotone` outside sign-off; the loop and the model are command benches in `hemla/` |
| `hemla/` | Measurement code (reading ngspice output, S-parameters, Rollett K, NF, tone and two-tone DFT, IIP3, noise-parameter fit), the model (`model.py` with its block decks in `blocks.py` and the noisy two-port algebra in `twoport.py`), the datasheet and Touchstone writers, and the design scripts |
| `layout/` | The layout script of each block (`lna_core.py`, `cgm_ref.py`, `out_match.py`) and the rule script |
| `signoff/` | The sign-off configurations (`hemla.toml`, and one for each drawn block), the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots, the design review table, the recorded runs, the notes on design failures and the pictures of the drawn blocks |
