# Hemla

Hemla is a low-noise amplifier for the 5.15 to 5.35 GHz band on IHP SG13G2, built for the receiver of an industrial wireless sensor node. It is an inductively degenerated cascode that runs from 1.08 to 1.32 V at -40 to 105 C. The input device is sized for simultaneous noise and input match, a constant-gm reference biases it through a cascoded replica mirror and a 20 kohm rppd feed, and an L-match brings the drain tank to 50 ohm.

```
rfin -|pad+ESD|- Cin - Lg -+- gate - M1 - M2 -+- drain - out_match -|pad+ESD|- rfout
                           |        |   (vcas)  |          (Cs)
                       rppd feed    Ls          Ld to vdd
                           |        |
                      bias_mirror  vss
                           ^ ibias
                        cgm_ref (constant gm, start-up)
```

Lg, Ls and Ld are lumped coils with Q = 10 at 5.25 GHz (`models/coil.sp`), with Lg 2.5 nH, Ls 0.5 nH and Ld 2 nH. The pads with the kit's 2 kV ESD diodes (`models/pad.sp`), the 50 ohm ports and the 1 nH, 0.5 ohm supply bond wire belong to the testbenches.

The core (`lna_core`: the cascode pair, the bias mirror, the vcas stack, Cin and the supply decoupling) is drawn by `layout/lna_core.py` and extracted by signoff, and every testbench simulates the extracted netlist. The reference and the output match are simulated from their schematics, with wire-load estimates.

![The drawn core, 243 by 208 um](doc/lna_core.png)

An analytical model (`hemla/model.py`) rebuilds the noise figure, the input impedance and IIP3 from block simulations of the same netlists at each corner, and its noise figure agrees with the extracted core's within 0.003 dB at every corner (`signoff sim signoff/hemla.toml model`, `doc/runs/model_corners.txt`, 2026-12-24). The [datasheet](doc/datasheet.rst) collects every figure over the corners, with plots, the model's error budget over supply and temperature, and Touchstone files with noise parameters.

M1 and M2 lie side by side in the middle, with the replica mirror and its dummy at M1's end on the left and the vcas stack on the right. Cin is at the lower left, Cbias to the left of the pair and Ccas to its right, and the supply decap (eight 5 pF units, six of them behind the rppd snubber) fills the top.

## Results

Every figure below comes from `signoff run signoff/hemla.toml`, run on 2026-12-24 on this checkout (`doc/runs/signoff_hemla.txt`), with lna_core extracted from its layout and cgm_ref and out_match from their schematics. signoff labels such rows "met on the schematic", because two blocks of each bench have no layout yet. The typical column is the tt corner (1.2 V, 27 C). The worst column is the worst of the five corners, or of the 20 mismatch samples where the row has samples.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| S21 across the band | at least 9 dB | 12.47 dB | 11.60 dB | ss_cold |
| NF at 5.25 GHz, 290 K source | at most 4.0 dB | 1.84 dB | 2.30 dB | ss_hot |
| S11 across the band | at most -10 dB | -19.5 dB | -18.3 dB | ff_cold |
| S21 change from -40 to 105 C | at most 2 dB | 0.47 dB | 0.51 dB | ss_hot |
| Supply power (mismatch, 20 samples) | at most 10 mW | 7.17 mW nominal | 7.76 mW | tt sample 10 |
| IIP3 across the band (model) | at least -12 dBm | 11.34 dBm | 8.45 dBm | ss_cold |
| NF at typical (stretch) | at most 3.0 dB | 1.84 dB | | tt |
| S22 across the band (stretch) | at most -10 dB | -19.6 dB | -11.8 dB | ff_cold |
| Tone gain at typical | at least 9 dB | 12.51 dB | | tt |
| Tone gain, every corner | at least 9 dB | 12.51 dB | 11.70 dB | ss_cold |
| Rollett K, 0.1 to 20 GHz | at least 1 | 1.43 | 1.33 | ff_cold |
| Rollett \|Delta\|, 0.1 to 20 GHz | at most 1 | 0.9970 | 0.9971 | ss_hot |
| Supply current after start-up | at least 2.5 mA | 5.97 mA | 3.74 mA | ss_cold |
| Start-up time on a 10 us ramp | at most 20 us | 9.07 us | 9.24 us | ss_cold |
| Start-up current, mismatch | at least 2.5 mA | | 5.54 mA | tt sample 5 |
| Model NF against transistors | at most 0.3 dB | 0.0017 dB | 0.0025 dB | ss_hot |
| S21 against the plan's 11 dB budget (own row) | at least 11 dB | 12.47 dB | 11.60 dB | ss_cold |
| Model NF at 5.25 GHz (own row) | at most 4.0 dB | 1.84 dB | 2.30 dB | ss_hot |

The model rows come from the model bench, whose parameters are block simulations of the extracted core at each corner (`doc/runs/model_corners.txt`, `make model` in `doc/runs/model_tt.txt`). Its IIP3 reads 7 to 9 dB above a two-tone transient on the whole amplifier with the extracted core, which gives 2.65 dBm at tt, 1.13 dBm at ss_hot (the lowest) and 2.06 dBm at ss_cold (`make twotone`, `doc/runs/twotone.txt`). The model holds the drain at AC ground and leaves out M1's nonlinear gate charge (`doc/failures/model-iip3-optimistic.rst`), so design with the two-tone figures. Both meet the row. The textbook input impedance Rg + Rcoil + gm Ls/Cgs + jw(Lg + Ls) + 1/(jw Cgs), with Cgs taken as M1's effective input capacitance inside the cascode (531 fF), reads 69 + j42 ohm looking into Lg at tt (`make model`, extracted core, `doc/runs/model_tt.txt`), against 43 + j30 ohm simulated and 41.6 + j30.7 ohm from the model's block cascade, because it puts all of that capacitance between gate and source, where the drawn pair has part of it to the mid node and the substrate.

The nominal supply power (7.17 mW) is from `make typ` (`signoff sim signoff/hemla.toml sp noise startup --corner tt --samples 0`, extracted core) on the same day. |Delta| peaks at 0.1 GHz, where Cin and Cs block both ports and S11 and S22 approach 1.

`signoff run signoff/lna_core.toml` (`doc/runs/signoff_lna_core.txt`) passes DRC with no errors, matches LVS, extracts 509 fF of wiring on 50,679 um2, and catches the layout fault. Its one row, NF on the extracted core, reads 2.30 dB worst (ss_hot) against 4.0 dB, but the analog configuration does not count it while cgm_ref and out_match, which its testbench simulates around the core, have no layout.

Only SIGNOFF PASS is signed off. `signoff run signoff/hemla.toml` ends SIGNOFF PASS: every row holds at every corner and all three faults are caught. `signoff run signoff/lna_core.toml` ends SIGNOFF OPEN on its noise row alone, which waits for the drawn layouts of cgm_ref and out_match. `signoff/pending` lists that row and the design targets that are still short, each with its figure and reason: Ropt through Lg, M1's headroom at the hot crossing, the core current's mismatch spread, the replica cascode at the cold crossing, and the model's IIP3 against the two-tone run.

## Getting started

You need the `signoff` command, which is the project's sign-off tool, ngspice 45, KLayout with its Python support, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, pytest, the klayout module, matplotlib and scikit-rf (`requirements.txt`). On a fresh machine two commands do all the work:

```
make typ      # draws the core, then S-parameters, noise and supply current of the whole amplifier at tt
make check    # the tests, the layout rules, then signoff on each configuration in signoff/
```

`make check` prints `signoff/pending` after the sign-off runs. CI runs `.ci/run`, which installs what is missing and then calls `make check`. Neither the specification nor this amplifier has logic, so there is no logic testbench and no OpenROAD flow.

## Make targets

| Target | What it does |
|---|---|
| `make sizing` | Sweeps M1's width and the core current (up to what the power row's worst mismatch sample allows), fits Fmin, Rn and Zopt through the lossy Lg from .noise at seven source impedances, and prints the width. It then fits the whole amplifier at rfin on the schematic and on the extracted core, and solves Ls and Lg for Zin = 50 ohm through `signoff sim`. |
| `make typ` | Runs the sp, noise and startup testbenches at tt through `signoff sim` and prints their figures. |
| `make corners` | The same at ss_hot, ss_cold, ff_hot and ff_cold, with Rollett K and \|Delta\| and the start-up. |
| `make sweep-temp` | NF, S21 and S11 in 5 C steps from -40 to 105 C at tt, through `signoff sim --at temp=...`. |
| `make model` | Runs the model bench at tt through `signoff sim`, then reruns its blocks on that netlist and prints the full report: the device block's noise parameters, each block's share of the noise factor, Zin from the equation beside the block cascade and the simulation, IIP3 across the band, and the error budget of NF and S21 at 1.08 and 1.32 V and -40 and 105 C. It writes `build/model/model.json`. |
| `make datasheet` | Runs every testbench and the model at every corner through `signoff sim`, then writes `doc/datasheet.rst`, its plots in `doc/plots/` and a Touchstone file with noise parameters for each corner in `build/touchstone/`. |
| `make twotone` | A two-tone transient on the whole amplifier at tt, ss_hot and ss_cold, five powers each, with the model's IIP3 beside it (about 25 minutes with `JOBS=4`). |
| `make layout` | Draws the core into `build/gds/lna_core.gds` with the kit's PCells and writes its picture to `doc/lna_core.png`. |
| `make rules` | Measures LU.b and the wide-line spacing of Metal1 to Metal5 and TopMetal2 on the drawn core (`layout/rules.py`). |
| `make test` | pytest on `tests/`. |
| `make check` | `make test`, `make rules`, then `signoff run` on every configuration in `signoff/`. |

`make typ`, `make corners` and `make sweep-temp` simulate exactly what signoff simulates, so lna_core is its extracted netlist there. Set `JOBS` to run more simulations at once (default 2).

More scripts record design runs, and their outputs are in `doc/runs/`:

| Command | What it records |
|---|---|
| `python3 -m hemla.coils` | Lg and Ls for Zin = 50 ohm at 5.25 GHz on the extracted core, then S11, S21 and S22 on both views at every corner |
| `python3 -m hemla.crossings NAME` | Operating points, S-parameters, noise and start-up at a crossing of process, passives, supply and temperature |
| `python3 -m hemla.oppoint --corner ss_hot` | Id, Vgs, Vds, Vdsat, gm and gds of every transistor on the schematic |
| `python3 -m hemla.views` | S11, S21 and NF with M1 and M2 in the default and `pre_layout=0` views |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file: `cascode.sp`, `bias_mirror.sp`, `lna_core.sp`, `cgm_ref.sp`, `out_match.sp`, and the top level `lna.sp` |
| `models/` | The coil and pad models used by the testbenches |
| `benches/` | ngspice testbenches: `sp`, `noise`, `drift`, `tone`, `startup`, and `twotone` outside sign-off |
| `hemla/` | Measurement code (reading ngspice output, S-parameters, Rollett K, NF, tone and two-tone DFT, IIP3, noise-parameter fit), the model (`model.py` with its block decks in `blocks.py` and the noisy two-port algebra in `twoport.py`), the datasheet and Touchstone writers, and the design scripts |
| `layout/` | The core's layout script and the rule script |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots, the design review table, the recorded runs, the notes on design failures and the picture of the drawn core |
