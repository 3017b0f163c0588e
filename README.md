# bomsen

bomsen sizes the bias-and-read front end of a low-ohm resistive sensor and proves the sizing by building the front end on open PDKs. The block is the read stage of a magnetoresistive preamplifier: a Gm-C loop that forces N times a DAC current through a 30 Ω sensor, with a replica branch that sets the zero of the differential output. The SKY130 block (1.8 V) is built, and the tool holds the thesis equations against ngspice on it, reports each device's share of its noise, checks every transistor's headroom and searches its sizes with optuna and batch ngspice. The SG13G2 block (1.2 V) is drawn and sized by the tool, and it meets every row of the specification on the schematic at tt, slow_hot and fast_cold (section SG13G2 block). Its layout is not drawn yet.

## Set-up

```
make        # sets up .venv, netlists the SKY130 schematic, runs a short search at tt beside the committed sizes, then the benches at tt with plain ngspice
make test   # pytest, both kits' builds from source, the guard ring check, both sign-off runs side by side and the pending list
.venv/bin/bomsen check --kit sky130 --corner tt        # region and v(DS) - v(DSAT) of every transistor, supply 30 mV low
.venv/bin/bomsen size --kit sky130 --budget 160        # the sizing search at tt, slow_hot and fast_cold, report in doc/
.venv/bin/bomsen crosscheck --kit sky130 --corner tt   # the thesis equations against ngspice, on the schematic
.venv/bin/bomsen crosscheck --kit sg13g2 --corner tt   # the same on the SG13G2 block
.venv/bin/bomsen crosscheck --kit sg13g2 --corner tt --deck tests/fixtures/sg13g2_first_cut.sp   # on the SG13G2 first cut
.venv/bin/bomsen noise --kit sky130 --corner tt        # integrated input noise and each device's share, with a plot
.venv/bin/bomsen batch --corner tt --corner fast_cold --candidates FILE.json   # candidates of sizes against the benches
make benchmark                                          # the batch's speed against one process per candidate
```

`make build` netlists both kits' schematics and benches with xschem and draws the SKY130 layout with Magic into build/. Nothing under build/ is committed.

The machine must provide ngspice, xschem, Magic, netgen, KLayout, the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT` (default /opt/pdk) and the sign-off command. Python packages (numpy, scipy, sympy, spicelib, optuna, matplotlib, klayout, pytest) come from PyPI into .venv inside the clone. Every ngspice run uses one thread and runs beside a copy of the kit's own start-up file as .spiceinit (for SKY130 libs.tech/ngspice/spinit, which sets ngbehavior=hsa), as sign-off's runs do. For SG13G2 that is libs.tech/ngspice/.spiceinit, which loads the PSP and R3 models through OSDI from $PDK_ROOT/$PDK, so the copy names the kit's folder in their place and a run needs no PDK variable. Without the SKY130 file the op bench settled at −3.76 % bias error at fast_cold on the schematic, where sign-off reads −0.44 %, and f high at tt read 749 MHz instead of 777 MHz.

## Sign-off

The project needs the `signoff` command, installed on the machine. It runs the kit's DRC, Magic extraction with netgen LVS, parasitic extraction with resistance, and the project's benches on the extracted netlist at every corner and for the Monte Carlo rows. `make test` runs `signoff run signoff/read_stage_sky130.toml` and `signoff run signoff/read_stage_sg13g2.toml` whole, side by side, and prints signoff/pending, the one list of what is not met yet. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

signoff/read_stage_sky130.limits.toml and signoff/read_stage_sg13g2.limits.toml are the locked specification and are never edited here. Each kit's signoff/read_stage_KIT.toml includes its limits file and adds the cell, the benches and the project's own rows. The SG13G2 cell has no layout yet (`layout = ""`), so sign-off holds every row on the schematic as ROW/schematic and lists the row itself as open in signoff/pending.

## Read stage

| Port | Kind | Use | SKY130 | SG13G2 |
|---|---|---|---|---|
| VDD | supply | | 1.8 V ±10 % | 1.2 V ±10 % |
| VSS | ground | also the sensor return | | |
| SENSE | analog | sensor top terminal | 30 Ω, N·I_DAC = 3.11 mA | 30 Ω, N·I_DAC = 1.93 mA |
| IDAC | current | I_DAC drawn out of the pin by the bias DAC | 64.8 µA, pin at or above 0.40 V | 26.8 µA, pin at or above 0.45 V |
| IBIAS | current | bias for the CAS stack, fed into the pin from the DAC's reference, tracking I_DAC over code and temperature | I_DAC/4 ±25 % (16.2 µA) | I_DAC/4 ±25 % (6.70 µA) |
| OUTP | analog | replica output, the zero of the differential output | | |
| OUTN | analog | signal output | | |

The IDAC minimum is what a cascoded DAC needs across its two devices, plus 50 mV. On SG13G2 each device needs 0.20 V at slow_hot, a v(DSAT) of 0.15 V (the stand-in's large devices at 125 °C) and the 50 mV of the headroom rule, so the block owes 2 × 0.20 V + 50 mV = 0.45 V. The op bench prints the pin voltage (op.idac_pin_mv), the stand-in's compliance (op.dac_compliance_mv, at most 50 mV below the minimum) and its headroom (op.dac_headroom_mv).

GM biases itself from its own constant-gm reference with a start-up circuit, so its transconductance holds over temperature whatever IBIAS does. The CAS stack takes IBIAS because its two diodes must track v(GS) of M1, whose current is N·I_DAC.

The IBIAS pin sits two v(GS) above VSS, on the CAS stack's diodes. On SKY130, with the full current, that is above VDD at ss, 1.62 V and −40 °C, so a source on VDD fails to deliver I_DAC/4 −25 % at slow corners with low supply. The benches feed IBIAS from a PMOS mirror on VDD, and every row holds with the current that it delivers.

The layout scripts take every count from the schematic netlist, so a re-sized block is drawn with no hand edit.

- R1 and R2 share one common-centroid row for any pair of unit counts. The kind with fewer units takes evenly spaced places, so the row reads the same from both ends. When both counts are odd, the pair at the centre leaves R1's centroid half a pitch over its count off the centre. Every unit carries its current from top to bottom, and a dummy closes each end of the row.
- OUTN's Kelvin sense leaves the R2 bus at its centre rather than one unit's terminal.
- C2's bottom plate, the one that faces the substrate, is on VDD and its top plate on OUTP. In extracted runs of candidate 139's sizes at commit a8c60cc, PSRR at 10 MHz was 45.21, 43.94 and 45.84 dB at tt, slow_hot and fast_cold this way, against 44.94, 44.02 and 44.99 dB with the bottom plate on OUTP.
- GM's input pair, its load mirrors and its NMOS output mirror have an off dummy at each end of their rows, in the schematic and the layout. Each dummy shares its inner diffusion with the end of its row, and its gate and outer diffusion sit on the rail.
- The VDD port label sits alone at the west end of the VDD band, clear of the VSS return on metal 5 and of every riser.

| File | Contents |
|---|---|
| xschem/sky130/, xschem/sg13g2/ | read_stage, gm and cas_stack schematics and symbols of each kit, and the SG13G2 xschemrc |
| tb/sky130/, tb/sg13g2/ | op, ac, noise, psrr and startup testbenches of each kit |
| layout/sky130/ | Magic Tcl that draws the block from the schematic netlist |
| layout/guard_ring.py | proves a closed VSS tap ring around M2 and SENSE |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/design_review.rst | the design review findings and what covers each |
| doc/equations.md | the read stage equations in the tool's form beside the thesis's, with a worked example |
| doc/crosscheck_sg13g2_block.md | the equations against ngspice on the SG13G2 block, written by `bomsen crosscheck --report` |
| doc/sizing_sg13g2.md | the report of the search that sized the SG13G2 block |
| doc/crosscheck_sky130.md | the equations against ngspice on the block and two other sizings, written by `bomsen crosscheck --report` |
| bomsen/kits.py | model files, corners, device names, size ranges, units and the operating-point mapping of each kit |
| tests/fixtures/ | files from elsewhere, with their origin: the SG13G2 first cut of the feasibility study |
| bomsen/operating_point.py | runs the op bench and returns gm, gmb, gds, id, v(DSAT) and the capacitances of every device |
| bomsen/equations.py | the thesis equations in sympy |
| bomsen/crosscheck.py | `bomsen crosscheck`, the equations against ngspice's ac and noise runs |
| bomsen/noise.py | the noise integrator and the device shares |
| bomsen/shares.py | `bomsen noise`, the integrated noise, the shares table and the spectrum plot |
| bomsen/post.py | the noise bench's post script, which prints noise.input_uv |
| bomsen/schematic.py | reads the sizes of every sized instance from the schematics, writes a changed set back, and netlists a schematic with xschem for make and the batch |
| bomsen/batch.py | `bomsen batch`, many candidates of sizes through one bench, one ngspice process per corner |
| bomsen/benchmark.py | `make benchmark`, the batch against one ngspice process per deck and candidate, and TPE against random sampling |
| bomsen/check.py | `bomsen check`, the headroom of every transistor of the block and the DAC stand-in |
| bomsen/tables.py | gm/Id, gds/Id, v(DSAT) and capacitance per width against current density and L, one sweep per kit and corner |
| bomsen/screen.py | the thesis equations on a candidate's sizes from the tables, ahead of simulation |
| bomsen/optimise.py | `bomsen size`, the optuna search over the read stage's sizes |
| doc/sizing_sky130.md | the report of the search that sized the SKY130 block, written by `bomsen size` |
| doc/sizing_sky130_100ohm.md | the report of a search for a 100 Ω sensor on SKY130 |
| sizing/read_stage_sky130_moonshot.toml | the search's rows aimed at the bipolar first stage: every sign-off row, and gain and noise goals |

## Equations against ngspice

`bomsen crosscheck` takes the operating point of every device from the op bench and evaluates the read stage equations of "Development of a CMOS Preamplifier for Single Ended Magnetoresistive Heads" (sections 4, 6.2 and 6.3) on it. It holds them against the ac bench and against ngspice's output-referred noise of M1, M2 and R2, referred to the input by the simulated gain and integrated over 1 to 100 MHz. Each row also prints the thesis's own form of the equation on the same values, which is not held. The command fails when a figure falls outside its tolerance, and tests/test_crosscheck.py accepts only the misses listed in signoff/pending. With `--sizings FILE` it runs each named sizing too, on benches netlisted from a copy of the schematics, and `--report` writes the tables as Markdown.

doc/equations.md gives each equation in the tool's form with the thesis form beside it, the reason for each change and a worked example at tt. In short, we depart from the thesis in these places, and equations.py says so where each is made:

- M2's source presents gm2 + gmb2 in the gain, the low pole, the SENSE pole, equation 11 and the referral.
- Noise is referred to the input by (Rmr + 1/(gm2 + gmb2))², the square of the equation 5 gain, and not by Rmr².
- Equation 14 takes the whole node at the drain of M2: its capacitance (C_p2) in parallel with the degenerated output resistance of M2, the current that M2 adds when its gate follows the drain through Cgd2 (GM holds the gate only through C1 above the low pole), and gmb1 and gds1 of the short M1.
- The thermal factor and the flicker coefficient and slope of M1 and M2 are fitted from a noise run of each device alone at its operating point.
- The pole capacitances hold the bench's loads and GM's input. They are the capacitances at OUTN, at the drain of M2 and at SENSE, with the other nets at AC ground and GM's inner nets floating, and f high is the −3 dB point of equation 7 as a whole.
- The low pole takes the gate capacitance of M2 beside C1.
- The noise is held against the M1, M2 and R2 shares alone.
- Gm is GM's input pair times its mirror ratio, plus the small devices of the start-up pairs, which conduct at balance.

The figures below come from `bomsen crosscheck --kit sky130 --corner tt --corner slow_hot --sizings tests/cases/crosscheck_sizings.toml --report doc/crosscheck_sky130.md` on the schematic netlists, whose report names its commit. Noise is in µV² over 1 to 100 MHz, and the ratio is the prediction over ngspice's figure. On the block (candidate 323):

| Figure | Tolerance | tt predicted | tt ngspice | tt ratio | slow_hot predicted | slow_hot ngspice | slow_hot ratio |
|---|---|---|---|---|---|---|---|
| ac.gain_db | 1 dB | 12.78 | 12.55 | +0.23 dB | 13.74 | 13.52 | +0.23 dB |
| ac.f_low_khz | 25 % | 114.6 | 113.9 | 1.006 | 97.69 | 95.88 | 1.019 |
| ac.f_high_mhz | 25 % | 660.2 | 629.2 | 1.049 | 507.0 | 485.1 | 1.045 |
| M1 noise | 30 % | 0.0627 | 0.0798 | 0.787 | 0.0729 | 0.0917 | 0.796 |
| M2 noise | 30 % | 53.89 | 60.07 | 0.897 | 85.54 | 93.49 | 0.915 |
| R2 noise | 30 % | 17.37 | 18.28 | 0.950 | 22.20 | 23.32 | 0.952 |
| M1, M2 and R2 | 20 % | 71.32 | 78.43 | 0.909 | 107.8 | 116.9 | 0.922 |

Every row holds at both corners. The same command at commit 557f6d3, with the thesis's gm2 alone at M2's source and only r_ds2 at its drain, gave M1 0.384 and 0.478, M2 1.301 and 1.327, and the three together 1.251 and 1.283. M1 carries less than 0.1 % of the noise power.

The report also runs two candidates of a random-sampler search (tests/cases/crosscheck_sizings.toml), whose M2 width and R2 each differ from the block's by a factor of two or more. Candidate 51 (M2.mult 66, R2.mult 12) holds every row at both corners. Candidate 138 (M2.mult 299, R2.mult 3) holds at tt, but at slow_hot its 2.5 mA through R2 leaves M1 in triode (v(DS) 23 mV against v(DSAT) 200 mV), and gain, both poles and M1's noise miss. Those four rows stand in signoff/pending.

## SG13G2 in the tool

The tool serves SG13G2 as it serves SKY130, so the block of section SG13G2 block was sized by it. kits.py holds these facts of the kit:

| Fact | SG13G2 |
|---|---|
| models | libs.tech/ngspice/models, one `.lib` section each of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, and their `_mismatch` sections for Monte Carlo |
| corners | tt (mos_tt, res_typ, cap_typ, 1.2 V, 27 °C), slow_hot (ss, wcs, wcs, 1.08 V, 125 °C), fast_cold (ff, bcs, bcs, 1.32 V, −40 °C), as signoff/read_stage_sg13g2.limits.toml gives them |
| crossings | ss_cold_low (1.08 V, −40 °C), ff_hot_low (1.08 V, 125 °C), ff_res_high (wcs passives, 1.2 V), ss_res_low (bcs passives, 1.2 V) |
| devices | sg13_lv_nmos, sg13_lv_pmos (PSP 103), rppd (R3), cap_cmim |
| MOS sizes | one scalable model each, L 0.13 to 10 µm and W 0.15 to 10 µm per finger, as the kit's PCells allow |
| resistor unit | rppd w=2u l=10u, 1327 Ω at tt (1189 Ω at fast_cold, 1482 Ω at slow_hot) and 1.30 fF to the substrate at each end |
| capacitor unit | cap_cmim w=25u l=25u, 0.94 pF at tt |

PSP reports the operating point in its own terms, and kits.py maps each quantity:

- v(DSAT) is `vdss`, the drain current `ids`, and v(BS) the negative of `vsb`.
- The intrinsic capacitances are −dQx/dVy off the diagonal (BSIM4 gives dQx/dVy), and the overlap (cgsol, cgdol) and junction (cjs, cjd) parts come apart. A terminal capacitance is their sum, so the gate-source one is cgs + cgsol, of which the intrinsic part is 40 % on a 10 × 0.13 µm device at v(GS) = 0.7 V.
- rppd prints its resistance as r_dc (contacts included, at the corner's temperature) and only the end areas and perimeters of its substrate capacitance, which kits.py turns into farads with the model card's 90 aF/µm² and 25 aF/µm. An ac run of one unit gave the same resistance and 1.299 fF at one end.

tests/test_operating_point.py holds each mapped quantity of a lone sg13_lv_nmos, rppd and cap_cmim against a hand sum of the printed parts (tests/cases/lone_sg13g2.spice).

Noise shares come from the spectral output-referred list on both kits, integrated by the project's integrator. ngspice's integrated per-device totals are never read, because on PSP they read high (row R1 of doc/design_review.rst). PSP lists each device's `_flicker` vector twice, which spicelib's raw reader refuses, so noise.py reads the binary raw file itself and names a repeated vector with #2. On the first cut at tt the shares add up to the output within 1 % (tests/test_shares.py).

bomsen/tables.py builds the SG13G2 tables at every SG13G2 corner, with 5 µm wide units at v(DS) = 0.30 V, and the table-against-op test runs on both kits.

`bomsen crosscheck --kit sg13g2 --deck tests/fixtures/sg13g2_first_cut.sp` runs the equations on the SG13G2 first cut of the feasibility study, a flat deck with an ideal G element for GM. The tool takes out its models, temperature, supply and control block and writes op, ac and noise benches from it. doc/crosscheck_sg13g2.md is its report at tt and slow_hot, and every row holds:

| Figure | Tolerance | tt predicted | tt ngspice | tt ratio | slow_hot predicted | slow_hot ngspice | slow_hot ratio |
|---|---|---|---|---|---|---|---|
| ac.gain_db | 1 dB | 10.27 | 9.922 | +0.34 dB | 9.366 | 9.001 | +0.37 dB |
| ac.f_low_khz | 25 % | 149.1 | 136.0 | 1.096 | 133.4 | 119.4 | 1.117 |
| ac.f_high_mhz | 25 % | 1017 | 914.0 | 1.113 | 957.0 | 854.3 | 1.120 |
| M1 noise | 30 % | 0.1753 | 0.2038 | 0.860 | 0.342 | 0.3959 | 0.864 |
| M2 noise | 30 % | 18.06 | 16.84 | 1.073 | 31.75 | 28.66 | 1.108 |
| R2 noise | 30 % | 23.15 | 24.25 | 0.955 | 37.78 | 39.43 | 0.958 |
| M1, M2 and R2 | 20 % | 41.39 | 41.29 | 1.002 | 69.88 | 68.48 | 1.020 |

The fitted thermal factor Γ of M2 is 0.71 at tt on SG13G2, against 1.83 on SKY130. On PSP a device's share also holds its induced gate noise, about a quarter of M2's power at tt on the SG13G2 block at commit 02f43d4, and the crosscheck holds M2's whole share against the equations rather than counting that part with the rest.

## Noise

The noise bench runs .noise from 1 to 100 MHz at 50 points a decade with the sensor noiseless and writes the input-referred spectrum into its run folder. Its post script (`.venv/bin/python -m bomsen.post noise`) integrates that spectrum and prints noise.input_uv, which the noise rows judge. The deck prints ngspice's own integral as noise.ngspice_uv and the total with the sensor's 4kTR added as noise.total_uv. tests/test_benches.py holds input_uv against ngspice_uv within 2 % at tt.

The integrator takes each step between two log-spaced points as a power law, which is exact for a white and for a 1/f density. An arithmetic mean of the densities over log-spaced points weights the low end of the band and reads a 1/f source several times high, so the fault noise_log_mean plants that mean and the 1/f tests of the integrator must fail.

`bomsen noise` runs the same bench with ngspice's per-device list kept. Each device's output-referred vectors are summed in power and integrated over the band, and its share of the output noise power is printed. The shares must add up to the integrated output spectrum within 1 %, or the command fails. The input-referred entries of the per-device list are never read. The plot (build/noise/sky130/spectrum_CORNER.png) shows the input-referred spectrum and its five largest contributors, each referred to the input by the simulated gain.

The shares below come from `bomsen noise --kit sky130 --corner tt --corner slow_hot --corner fast_cold` on the schematic netlist at commit abfaaa2 (candidate 323), in percent of the output noise power over 1 to 100 MHz.

| Contributor | tt | slow_hot | fast_cold |
|---|---|---|---|
| M2 | 58.4 | 68.0 | 47.5 |
| R2 | 17.7 | 17.0 | 17.1 |
| DAC stand-in, its two lower mirror devices (mr, mo) and cascodes | 14.3 | 7.5 | 24.0 |
| GM, every device | 8.9 | 7.2 | 10.2 |
| R1, eight units | 0.3 | 0.2 | 0.6 |
| CAS stack | 0.2 | 0.1 | 0.6 |
| M1 | 0.08 | 0.07 | 0.09 |
| devices below the command's list, together | 0.04 | 0.06 | 0.01 |
| noise.input_uv, µV | 10.14 | 11.72 | 9.50 |
| noise.ngspice_uv, µV | 10.14 | 11.72 | 9.50 |

M2 leads at every corner. The DAC stand-in's share at tt was 37.3 % in the hand-sized block (bomsen noise at commit 75dbe22). The loop passes the stand-in's current to the sensor N times over, and N is now 48 in place of 64.

## Batch

The schematics are the one source of sizes. bomsen/schematic.py reads every sized value of read_stage, gm and cas_stack under names such as M2.W, R2.mult, C1.MF, R1.count and gm.MA.L, and writes a changed set back by editing those attribute lines alone. A changed R1.count redraws the series chain. Writing an unchanged set leaves the files byte-identical.

`bomsen batch` takes candidates as a JSON list of mappings from size names to values and runs them through a bench at each corner. For each corner it turns every sized value that a candidate sets into a parameter of the xschem bench netlist, loads the models once and loops over the candidates with alterparam and reset. The other sizes stay numbers, because in ngspice's HSPICE mode an instance of a binned kit subcircuit whose W and L are numbers keeps only its own bin, and a reset expands it faster. In the benchmark below that step took the batch from 23.6 to 38.3 evaluations per second. spicelib starts the processes and reads each candidate's figures from the raw file that the candidate writes. Candidates that change R1.count get a deck netlisted from a copy of the schematics that holds the count.

- A W per finger or L that a candidate gives outside the kit's model bins is an error that names the size and the bins' range. One on a bin edge is moved off it, as described at the end of this section.
- A candidate whose log holds an ngspice error line (error, fatal, doAnalyses or an aborted simulation) or whose figure is NaN or infinite fails alone, and the next one runs. Warnings such as a failed gmin step that source stepping then recovers leave the candidate good.
- Each candidate starts from an empty plot list, so a candidate whose analysis fails has no figures to report and comes back as failed with ngspice's messages.
- A reset that fails to parse fails its candidate, and the process is started again at the next one, because ngspice otherwise runs the last circuit that parsed.
- The decks state ngspice's iteration limits by count, and no run is stopped after a number of seconds.

tests/test_batch.py holds the batch against separate runs. For three candidates at tt and fast_cold, one of which moves M2 across a W and an L bin edge, every figure of op, ac, noise and psrr equals within 0.1 % a run of the same sizes written into a copy of the schematics and netlisted by xschem. The startup bench's settling time and peak at one candidate equal within 1e-5 a run of the startup deck with that candidate's values written into it, and the mismatch samples of one batch equal separate runs at the same seeds.

`make benchmark` runs 64 candidates at tt (seed 130, eight sizes drawn within ±30 % of the schematic) through op, ac, noise and psrr twice, through the batch and through spicelib's runner with one ngspice process per bench deck and candidate, four processes at once for each. Both must give the same figures within 1e-4. It gates nothing in CI. The run below was made on 2026-12-23 at commit 4f9b6e3 on 8 cores.

| Way | ngspice runs | Wall time | Evaluations per second |
|---|---|---|---|
| batch | 4 | 5.8 s | 44.3 |
| runner | 256 | 25.6 s | 10.0 |

The batch is 4.4 times as fast, short of the 10 that the plan asks for. The plan counted on 3.5 to 3.9 s of model load in every process, which is what ngspice spends reading the combined library through .lib. The decks now include the parts of each corner's section instead, which load in about 0.3 s, and one process per candidate then costs about 0.4 s. A reset of the op bench costs 0.04 s with every size a number, so the batch cannot be ten times as fast here. The same benchmark gave these figures on the way there, in evaluations per second, the middle three on working trees between commits 4da9395 and 75dbe22:

| Set-up | Batch | Runner | Ratio |
|---|---|---|---|
| models through .lib, no start-up file (commit 4da9395) | 18.9 | 1.07 | 17.8 |
| the kit's start-up file added | 15.4 | 0.81 | 19.1 |
| corners composed from the parts of the library | 23.6 | 7.94 | 3.0 |
| sizes that no candidate sets left as numbers | 38.3 | 8.59 | 4.5 |
| bin-edge clearance, the runner with the batch's parameters (commit 4f9b6e3) | 44.3 | 10.0 | 4.4 |

The model load is paid once per corner. For each bench, the batch's time per further candidate (64 candidates against 4, one process) stays within the analysis time alone plus 0.1 s, from the same run:

| Bench | Batch per candidate | Paid once | Analysis alone | Limit |
|---|---|---|---|---|
| op | 0.052 s | 0.82 s | 0.008 s | 0.108 s |
| ac | 0.068 s | 0.77 s | 0.026 s | 0.126 s |
| noise | 0.052 s | 0.84 s | 0.019 s | 0.119 s |
| psrr | 0.051 s | 0.84 s | 0.010 s | 0.110 s |
| startup | 0.368 s | 1.57 s | 0.333 s | 0.433 s |

On SG13G2 the benchmark runs the first cut of the feasibility study, with its own parameters w2, m2, w1, m1, r2, c1 and c2 drawn within ±30 % (widths kept at or below the kit's 10 µm per finger), through op, ac and noise benches written from it. The batch there is a process of ngspice per bench that loops with alterparam and reset, started directly, because spicelib's wait polls once a second. The SG13G2 models load in about 0.11 s, so the ratio is printed and not held to 10. `make benchmark` at commit 1252270 under `taskset -c 6,7` (two processes at once) gave these figures, with the SKY130 ratio at 5.1 in the same run:

| Way | ngspice runs | Wall time | Evaluations per second |
|---|---|---|---|
| batch | 3 | 1.9 s | 98.5 |
| runner | 192 | 13.5 s | 14.3 |

| Bench | Batch per candidate | Paid once | Analysis alone | Limit |
|---|---|---|---|---|
| op | 0.019 s | 0.15 s | 0.005 s | 0.105 s |
| ac | 0.013 s | 0.16 s | 0.006 s | 0.106 s |
| noise | 0.012 s | 0.11 s | 0.006 s | 0.106 s |

The batch is 6.9 times as fast on SG13G2, the figures of both ways agree within 1e-4 for all 192 evaluations, and the time per candidate stays within the limit on every bench.

The analysis time is taken inside one ngspice run, between two clock stamps that ngspice's shell command writes before and after the bench's control block.

ngspice's bin search takes a size within 1 nm of a bin edge as inside both bins and uses the first it meets, while an instance with numbers for W and L keeps the bin above the edge, as sign-off's netlists do. The clamp therefore moves a W per finger or L that a candidate turns into a parameter 2 nm into the bin above an edge, and 2 nm below the top edge. The drawn M2 (L = 0.5 µm) and gm.MA (L = 4 µm) sit on edges, so a candidate that sets their W simulates L = 0.502 and 4.002 µm, and the batch reports the sizes as simulated.

## Headroom

`bomsen check` runs the op bench on the schematic with the corner's supply lowered by 30 mV, the dip that the supply bench allows at the block's VDD pin, and prints the region and v(DS) − v(DSAT) of every transistor of the block and of the DAC stand-in. It fails when M1, M2, M3, GM's input pair or tail, a device of the CAS stack or a device of the stand-in has less than 50 mV, and it names the worst of these and its corner. GM's mirrors, bias and start-up devices are printed but not judged. `--corner crossings` runs the kit's four crossings.

The table below comes from `bomsen check --kit sky130 --corner tt --corner slow_hot --corner fast_cold --corner crossings` on the schematic at commit abfaaa2 (candidate 323). Every named device holds 50 mV at every corner.

| Corner | Worst named device | v(DS) − v(DSAT) |
|---|---|---|
| tt | DAC.MR | 89.6 mV |
| slow_hot | GM.MT | 89.9 mV |
| fast_cold | DAC.MR | 76.4 mV |
| ss_cold_low | DAC.MO | 76.3 mV |
| ff_hot_low | DAC.MR | 106.3 mV |
| ff_res_high | DAC.MR | 89.5 mV |
| ss_res_low | DAC.MR | 89.8 mV |

Two kinds of device outside the rule sit low. The tail sinks of GM's start-up pairs (xmkp, xmkn) keep 49.0 and 50.8 mV at slow_hot, and the start-up switch xms2 is in triode at every corner with 11 to 42 mV across it, which is where it is parked once GM has started.

## Sizing

`bomsen size` searches the read stage's sizes with optuna's TPE sampler at a fixed seed, from the committed sizes. The budget is a count of evaluations, each candidate one and the start point among them, and the sampler is asked for eight candidates at a time so that the batch runs them together.

| Searched | Schematic value | Default range |
|---|---|---|
| W1 | M1.mult, units of 10 µm | a third to three times the start |
| W2 | M2.mult, units of 10 µm | a third to three times the start |
| R2 | R2.mult, parallel units | a third to three times the start |
| N | R1.count × R2.mult, R1.count taken to the nearest whole unit | a third to three times the start |
| C1, C2 | C1.MF, C2.MF, MIM units | a third to three times the start |
| GM's bias | gm.RB.L, the constant-gm resistor, on the 5 nm grid | a third to three times the start |
| sensor bias | I_DAC = bias / N in the benches | the sensor's range, 1 to 5 mA for the 30 Ω sensor |

Each candidate is first screened by the thesis equations (bomsen/screen.py). The screen takes gm/Id, gmb/Id, gds/Id, v(DSAT) and the capacitances per width of M1 and M2 from tables that bomsen/tables.py builds once per kit and corner from one ngspice sweep of unit devices at v(DS) = 0.45 V, and it starts from one op of the start point per corner. It predicts the gain, both poles, the M1 and M2 stack less their v(DSAT) and 50 mV each, a settling time that scales the start point's own from the startup bench by the ratio of the low poles, and the input noise. The noise starts from the start point's own noise run at each corner: the shares of M1, M2 and R2 move by the ratio of the thesis equations at the candidate and at the start point, the DAC stand-in's by a power of its current fitted from a second run at half the current, R1's through R1 and the capacitance at OUTP, GM's as G_m over the square of C1 and M2's gate capacitance, and the rest by the gain. A candidate is rejected only when a prediction misses a row by more than the screen's tolerance. That is the crosscheck's 1 dB on gain, 25 % on f high and 20 % in power on noise, 50 % on f low and on the settling time, whose scaling from the start point holds to first order only, and 30 mV on the stack. A prediction that is not physical (a pole capacitance at or below zero, say) rejects the candidate with its reason. A missing table, a failed calibration run or a point outside a table stops the search and names the corner. Otherwise the batch runs it at tt, slow_hot and fast_cold through op, ac, noise, psrr and a headroom bench, which is the op bench with the supply 30 mV low and the figures of `bomsen check`.

- The objective is the worst corner's noise.input_uv.
- The constraints are every row of signoff/read_stage_sky130.toml and the limits file it includes, and the headroom rule at the three corners. Each held row is moved inside its limit by a margin: 0.5 dB on gain, 50 % on f high, 20 % on noise, 10 % on f low, supply current and settling time, 2 dB on PSRR, 1 % on the bias error, 2 percentage points on the start-up peak, 10 mV on the IDAC rows and the stand-in's compliance, 5 mV on the stand-in's headroom and 5 mV on every transistor's headroom. A rows file with a held figure that has no margin stops the search with an error that names the row. The margins on f high and noise cover what extraction costs. A re-sized block (candidate 362 below) lost 31.5 % of its f high at slow_hot from the schematic to its whole sign-off run, and missed the datasheet bandwidth row at 320.3 MHz against 321.7 MHz, and its noise rose by 15 %. The hand-sized block lost 31.6 % and gained 8.6 %, and candidate 323, the block now, lost 30.0 % (485.1 to 339.6 MHz) and gained 12.2 % (11.72 to 13.15 µV) at slow_hot, by its report and the whole run of section SKY130 results.
- A stretch row that is missed adds 10 µV to the score for each dB of gain or PSRR, or each 10 % of f low or noise, that it lacks.
- A candidate that fails in ngspice (an error line, a missing, NaN or infinite figure), or that the screen rejects, is infeasible and never best.
- A candidate that would lead the search goes through the leader check before the sampler is told its score: the startup bench at the three corners, 40 mismatch samples of the op bench at tt for the Monte Carlo row (one model load, seeds 1 to 40, as in sign-off), and op, ac, noise, psrr and the headroom bench at the four crossings. It leads only if every row of the check holds with its margin. Leaders are checked best first in each round until one holds. Each check counts as one evaluation of the budget, which is a count of evaluations, and a round always keeps room for one.

The other sensor's search takes `--sensor FILE` (resistance, capacitance and the bias range in mA). For a sensor other than the block's 30 Ω and 2 pF the rows default to the specification's rows of the limits file alone, because the datasheet rows were set on the block's own sensor. The start point is moved inside the ranges before the first trial. `--range KEY=LOW:HIGH` replaces a default range. A count must be whole, the sensor bias range must lie inside the sensor's, and a W or L given to `bomsen batch` outside the kit's bins is an error that names the size and the range.

The search writes every candidate's sizes and figures to records.json in its work folder after each round, and then doc/sizing_KIT.md with its settings, the ranges, the sizes, every row at every corner beside the start point, the leader checks, the counts (screen rejections by reason and the search's own moves among them) and a plot of worst-corner noise against worst-corner gain. When no candidate leads, the report names the rows that the nearest candidate misses and by how much. When one does, it names the stretch rows that the winner misses at their worst corner and the held rows nearest their limits with the margin. A rows file may include others, as sign-off configurations do. A report that fails leaves records.json in place. `--write` puts the winner into the schematic through schematic.py and its I_DAC and N into the benches.

The block's sizes come from this search, run with the code of commit abfaaa2 from candidate 139 of an earlier search as the committed sizes (its run is below):

    bomsen size --kit sky130 --budget 400 --jobs 6 --rows sizing/read_stage_sky130_moonshot.toml \
      --range M1.mult=17:38 --range M2.mult=80:180 --range R2.mult=4:9 --range N=40:90 \
      --range C1.MF=18:40 --range C2.MF=38:86 --range gm.RB.L=32:70 --range bias_ma=2:4.5 \
      --workdir build/size_final --write

Its rows file adds two goals to every sign-off row at every corner: a gain of at least 12.9 dB, that of the bipolar first stage in "Development of a CMOS Preamplifier for Single Ended Magnetoresistive Heads" (sections 1.2 and 8), and a noise of at most 10 µV. Its report, doc/sizing_sky130.md, gives 590 s for the search on six ngspice processes at most, of which the 43 leader checks took 275 s, and `--write` put the best candidate, number 323, into the schematic and its I_DAC and N into the benches. The same command with the default ranges (a third to three times the start point) and `--jobs 7`, at the same code, took 328 s and found nothing better than its start point: the equations rejected 268 of the 399 candidates asked, 219 of them on noise, and of the 131 that ngspice ran only the start point met every row. The ranges above run from about two thirds to one and a half times candidate 139's sizes. Of the narrower search's 357 candidates, the equations rejected 41 (40 on the settling time), ngspice ran 316 with no failure, 245 met every row at the three corners, and 12 of the 43 leader checks held. The other 31 were lost on the settling row at slow_hot, 9 of them at tt too.

| Size | Hand-sized | Candidate 139 | Candidate 323, the block |
|---|---|---|---|
| M1 | 40 units | 25 units | 26 units |
| M2 | 150 units | 119 units | 143 units |
| R2 | 8 units | 6 units | 6 units |
| R1 | 8 units | 10 units | 8 units |
| N | 64 | 60 | 48 |
| C1 | 24 units | 26 units | 26 units |
| C2 | 30 units | 57 units | 48 units |
| gm.RB.L | 40 µm | 47.24 µm | 63.32 µm |
| sensor bias | 4.00 mA | 2.97 mA | 3.11 mA |
| I_DAC | 62.5 µA | 49.5 µA | 64.79 µA |

These are schematic figures. The hand-sized and candidate 139 columns give the worst of tt, slow_hot and fast_cold from the report of the 160-evaluation search below, with the hand-sized block's headroom from `bomsen check` at commit bbcb72e. Candidate 323's come from its report, with its headroom from `bomsen check` at commit abfaaa2 (section Headroom).

| Figure | Hand-sized, worst corner | 139, worst corner | 323, tt | 323, slow_hot | 323, fast_cold | 323, worst crossing |
|---|---|---|---|---|---|---|
| ac.gain_db | 9.40 | 11.20 | 12.55 | 13.51 | 11.40 | 11.13 (ss_res_low) |
| ac.f_high_mhz | 586 | 492 | 629 | 485 | 773 | 546 (ff_res_high) |
| ac.f_low_khz | 164 | 165 | 114 | 96 | 134 | 126 (ss_res_low) |
| noise.input_uv | 12.72 | 12.09 | 10.14 | 11.72 | 9.50 | 12.24 (ff_hot_low) |
| psrr.psrr_10meg_db | 45.1 | 48.0 | 49.3 | 48.2 | 49.2 | 48.2 (ss_res_low) |
| startup.settle_us | not run | 15.8 | 15.4 | 16.9 | 14.5 | not run |
| least transistor headroom, mV | 53.8 (GM.MT) | 64.7 (DAC.MR) | 89.6 (DAC.MR) | 89.9 (GM.MT) | 76.4 (DAC.MR) | 76.3 (DAC.MO, ss_cold_low) |

Candidate 323 meets every held row with its margin at the three corners and in the leader check: its 40 mismatch samples of the bias error at tt have a mean of −0.154 % and a 3σ band of −2.68 to 2.38 %, and its settling time at slow_hot is 16.85 µs against 18 µs with the margin. It misses both goals of the bipolar first stage. Its least gain is 11.13 dB at ss_res_low, 1.77 dB short of 12.9 dB, and its largest noise 12.24 µV at ff_hot_low, 2.24 µV over 10 µV. The report names the rows that bind it, each with its margin: the DAC stand-in's compliance at slow_hot, 338.5 mV against 340 mV (1.45 mV to spare), and the datasheet bandwidth at slow_hot, 485.1 MHz against 482.5 MHz (2.5 MHz to spare). By the thesis equations a larger R2 raises the gain and lowers the pole at OUTN, and a larger sensor bias at the same N takes a larger I_DAC, which raises the stand-in's compliance. PSRR, the third figure of the moonshot, is 48.2 dB or more on the schematic and 44.1 dB or more after extraction, against 40 dB.

Earlier searches, whose reports stand in the history of doc/sizing_sky130.md:

- Candidate 139 came from `bomsen size --kit sky130 --budget 160 --jobs 2` at commit 9a52a62, under `taskset -c 0,1` with the margins of that commit (10 % on f high and noise). Its report gave 746 s, of which the leader checks took 163 s. Written into the schematic with the layout above (commit f9aa4b4), it met all 19 spec rows after extraction: gain 11.26 to 13.29 dB, f high 345.5 to 542.3 MHz and noise 10.55 to 13.69 µV.
- At commit 507cd2f, with margins of 10 % on f high and noise, `bomsen size --kit sky130 --budget 400 --jobs 6 --rows sizing/read_stage_sky130_moonshot.toml` chose candidate 362 (M1 24, M2 192, R2 6 and R1 11 units, C1 31, C2 58, gm.RB.L 46.86 µm, 3.1 mA). On the schematic it reached 11.54 to 13.71 dB and 8.48 to 10.94 µV at tt, slow_hot and fast_cold. With the layout above it passed DRC, LVS and extraction, and its whole sign-off run held every row but the datasheet bandwidth, 320.3 MHz at slow_hot against 321.7 MHz. Its noise there was 12.63 µV at slow_hot and its gain 11.61 dB at fast_cold. This run set the margins above.

A search for a 100 Ω, 5 pF sensor biased at 0.5 to 2 mA (tests/cases/sensor_100ohm.toml) is `bomsen size --kit sky130 --budget 48 --jobs 2 --sensor tests/cases/sensor_100ohm.toml --range R2.mult=1:8`, run at commit 9a52a62 from the hand-sized block under `taskset -c 2,3`. R2's range was taken down to one unit, because the start point's 8 units gave 1.64 dB across 100 Ω at tt. The search held the specification's rows alone, and its report gives 250 s. Candidate 35 leads with a worst-corner noise of 19.2 µV at slow_hot, and its score of 230.5 is mostly the stretch rows that it misses. doc/sizing_sky130_100ohm.md holds its report.

`make benchmark` also runs the same search with optuna's random sampler at the same seed and count. The run at commit 5e9fa35, under `taskset -c 2-7` with six ngspice processes at most, gave these figures.

| Sampler | Screened out | Feasible before start-up | Least worst-corner noise | Without the start point | Best score | Wall time |
|---|---|---|---|---|---|---|
| TPE | 57 | 44 | 11.64 µV | 11.64 µV | 12.77 | 178 s |
| random | 141 | 1 | 12.72 µV | none feasible | 32.67 | 49 s |

Both searches begin at the committed block, so TPE reached random's least noise at its first candidate. Apart from that shared start point, random sampling found no feasible candidate in 160, because the screen rejected 141 of them and none of the other 18 met every row. The least noise of a feasible TPE candidate (11.64 µV) belongs to a candidate that misses the gain stretch row, which is why the best score is another's. The same run gave the batch 45.8 evaluations per second against the runner's 9.37 (ratio 4.9).

## SKY130 results

Figures after extraction with resistance, from the whole sign-off run of `.ci/run` (`make test`) on a clean clone at commit abfaaa2 under `taskset -c 2-7` (2026-12-23, SIGNOFF PASS), for candidate 323 of the search. The Monte Carlo row took 40 mismatch samples at tt. The last column gives the hand-sized block's worst corner from the run at commit 03ddbe3 with the earlier layout.

| Figure | Limit | tt | slow_hot | fast_cold | Hand-sized, worst |
|---|---|---|---|---|---|
| op.bias_error_pct | ±5 % | −0.13 | −0.17 | −0.12 | −0.44 |
| op.bias_error_pct, mean and 3σ of 40 samples | ±5 % | −2.79 to 2.71 | | | −3.34 to 3.07 |
| ac.gain_db | ≥ 6 dB (datasheet ≥ 8.464) | 12.59 | 13.53 | 11.45 | 9.46 |
| ac.f_high_mhz | ≥ 150 MHz (datasheet ≥ 321.7) | 437 | 340 | 536 | 401 |
| ac.f_low_khz | stretch ≤ 200 kHz (datasheet ≤ 185.8) | 108 | 91 | 126 | 155 |
| noise.input_uv | ≤ 30 µV (datasheet ≤ 16.49) | 11.3 | 13.2 | 10.4 | 13.8 |
| psrr.psrr_10meg_db | ≥ 20 dB (datasheet ≥ 24.52) | 45.3 | 44.1 | 45.8 | 41.4 |
| op.supply_ma | ≤ 1.5 mA | 0.139 | 0.137 | 0.143 | 0.183 |
| startup.settle_us | ≤ 20 µs | 16.2 | 17.6 | 15.4 | 14.5 |
| startup.peak_pct | ≤ 110 % | 100 | 100 | 100 | 100 |
| op.idac_pin_mv | ≥ 400 mV | 695 | 604 | 750 | 607 |
| op.idac_margin_mv | ≥ 50 mV | 427 | 266 | 532 | 274 |
| op.dac_compliance_mv | ≤ 350 mV | 268 | 339 | 218 | not given |
| op.dac_headroom_mv | ≥ 50 mV | 90.1 | 106.9 | 77.0 | not given |

Every stretch row is met: gain ≥ 11 dB (least 11.45 dB at fast_cold), noise ≤ 15 µV (most 13.15 µV at slow_hot), PSRR ≥ 40 dB (least 44.11 dB at slow_hot) and f low ≤ 200 kHz (most 125.8 kHz at fast_cold). The goals of the bipolar first stage are missed: the gain reaches 12.9 dB at slow_hot only, and the noise stays above 10 µV at every corner. The crossings ran outside CI on the netlist that the sign-off extraction wrote (`make crossings` at commit abfaaa2, doc/crossings_sky130.md): gain 11.18 to 13.73 dB, f high 382.4 to 509.2 MHz, f low 97.5 to 118.4 kHz and settling 15.8 to 18.8 µs. The slow_hot column and the ss_cold_low crossing were taken with the current that the benches' IBIAS mirror on VDD delivers there, which is below I_DAC/4 −25 %.

The datasheet rows were set once from the block's first whole sign-off run after extraction. That run had the decoupling array's return current in the VSS metal that references C1 and the CAS capacitor, which held PSRR to 27.5 dB. The decoupling now returns on its own metal 5 strap to the VSS port, so the PSRR row was set well below what the block now reaches.

## SG13G2 block

The SG13G2 block has the SKY130 block's topology and instance names on sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim, and its benches have the same surroundings. At 1.08 V the R2 drop leaves GM's inputs near 0.76 V at slow_hot and 0.92 V at tt, so GM keeps an NMOS input pair, and the sizes below were chosen for that window.

- The input pair is 4 × 4 µm (two units a side) in moderate inversion, so that its tail sits low enough for the pair to keep 91 mV or more over v(DSAT) at every corner and crossing. The PMOS loads are 4 µm long and 16 units wide, mirrored 4:1 to the output, and the NMOS output mirror is 10 × 2 µm, so that its diode sits near M2's gate voltage and the two paths into GM's output see the same drain voltages. This keeps GM's systematic offset near zero (op.ratio_error_pct −0.07 to 0.26 % at tt, slow_hot and fast_cold).
- GM's constant-gm bias takes its resistor from one rppd strip 0.5 µm wide (gm.RB.L, the search's GM bias). The start-up boost keeps SKY130's two offset pairs, here one unit against 15.
- The CAS stack is a diode at M1's current density over a weak-inversion diode (1 × 2.7 µm), which puts M2's drain near 0.42 V at tt. CAS is decoupled by 16 MIM units, because with 4 it followed OUTN by 0.113 at 10 MHz through M1's gate-drain capacitance.
- M3 runs at about a twentieth of M1's current density, so the IDAC pin sits about 0.1 V above M2's drain.
- The DAC stand-in's mirror gates hang on a source follower from the top of its reference cascode, with 50 pF there to keep the follower loop from ringing, and the cascode gates sit one resistor drop above a diode fed with a fixed 30 µA. A low-voltage cascode of SKY130's kind put the reference cascode in triode at 1.08 V.
- The IBIAS mirror of the benches is 1 × 10 µm PMOS, two units, so that it keeps its output in saturation at 1.08 V.

### Sizing

The start point took the first cut of the feasibility study (M2 150 × 10/0.3 µm, C1 and C2 about 60 pF, N near 64) and moved what 1.08 V does not allow: R2 down to ten rppd units (133 Ω), the sensor bias to 2.0 mA, M1 to 80 units and N to 80. `bomsen size --kit sg13g2 --budget 400 --jobs 6 --write` with the default ranges (a third to three times the start) found nothing better than the start point in 12 minutes at commit 740b5c7. The equations rejected 234 of 399 candidates, 209 on the settling time, and of the 165 that ngspice ran only the start point met every row. Nearly all of the others missed the DAC stand-in's headroom and M3's, because the sampler kept to small N, whose large I_DAC crowds the IDAC pin.

The block's sizes come from the second search, over about two thirds to one and a half times the start:

    bomsen size --kit sg13g2 --budget 320 --jobs 6 --range M1.mult=54:120 --range M2.mult=100:225 \
      --range R2.mult=7:15 --range N=54:120 --range C1.MF=43:96 --range C2.MF=43:96 \
      --range gm.RB.L=60:135 --range bias_ma=1.4:3 --workdir build/size_sg13g2_narrow --write

It ran at commit 740b5c7 under `taskset -c 0-5` and took 1392 s (23 minutes), of which the 51 leader checks took 744 s. The equations rejected 6 of 269 candidates, 202 met every row at the three corners, and 3 held the leader check. `--write` put candidate 35 into the schematic and the benches (commit 2472fb3), and doc/sizing_sg13g2.md is that run's report.

| Size | First cut | Start point | Candidate 35, the block |
|---|---|---|---|
| M1 | 40 × 10/0.13 µm | 80 units | 78 units |
| M2 | 150 × 10/0.3 µm | 150 units | 164 units |
| R2 | 150 Ω | 10 units (133 Ω) | 9 units (147 Ω) |
| R1 | N·R2 | 8 units | 8 units |
| N | 64 | 80 | 72 |
| C1 | 60 pF | 64 units | 84 units |
| C2 | 60 pF | 64 units | 62 units |
| gm.RB.L | ideal GM | 90 µm | 116.685 µm |
| sensor bias | 3.0 mA | 2.0 mA | 1.93 mA |
| I_DAC | 46.9 µA | 25.0 µA | 26.8 µA |

Candidate 35 misses the gain stretch row (8.14 dB at ss_res_low against 11 dB) and leads on it. Its rows nearest their limits with the search's margins are the IDAC pin at ff_hot_low (470.2 mV against 460 mV), the stand-in's compliance at slow_hot (381.3 mV against 390 mV) and M3's headroom at slow_hot (57.4 mV against 55 mV).

### Figures on the schematic

From `signoff run signoff/read_stage_sg13g2.toml` at commit 2472fb3 (SIGNOFF OPEN, every row met on the schematic and listed as open for want of a layout). The Monte Carlo row took 40 mismatch samples at tt.

| Figure | Limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| op.bias_error_pct | ±5 % | −0.41 | −0.21 | −0.40 |
| op.bias_error_pct, mean and 3σ of 40 samples | ±5 % | −2.02 to 1.53 | | |
| ac.gain_db | ≥ 6 dB | 8.98 | 9.05 | 8.65 |
| ac.f_high_mhz | ≥ 150 MHz | 554 | 477 | 629 |
| ac.f_low_khz | stretch ≤ 200 kHz | 96.4 | 68.3 | 134.2 |
| noise.input_uv | ≤ 30 µV | 9.48 | 10.50 | 9.17 |
| psrr.psrr_10meg_db | ≥ 20 dB | 45.7 | 43.6 | 46.2 |
| op.supply_ma | ≤ 1.5 mA | 0.086 | 0.089 | 0.088 |
| startup.settle_us | ≤ 20 µs | 14.0 | 17.4 | 10.8 |
| startup.peak_pct | ≤ 110 % | 100 | 100 | 100 |
| op.idac_pin_mv | ≥ 450 mV | 524 | 533 | 502 |
| op.idac_margin_mv | ≥ 50 mV | 226 | 152 | 260 |
| op.dac_compliance_mv | ≤ 400 mV | 298 | 381 | 242 |
| op.dac_headroom_mv | ≥ 50 mV | 70.9 | 86.7 | 61.6 |

Of the stretch rows, noise (10.5 µV at most), PSRR (43.6 dB at least) and the low pole (134.2 kHz at most) are met, and the gain (8.65 dB at least) is missed. These are schematic figures. Extraction will cost f high and noise, as it did on SKY130.

`bomsen check --kit sg13g2 --corner tt --corner slow_hot --corner fast_cold --corner crossings` at commit 2472fb3 holds 50 mV on every named device:

| Corner | Worst named device | v(DS) − v(DSAT) | Worst in the block itself |
|---|---|---|---|
| tt | DAC.MO | 70.8 mV | GM.MA, 129.0 mV |
| slow_hot | M3 | 57.4 mV | M3, 57.4 mV |
| fast_cold | DAC.MO | 61.5 mV | GM.MA, 144.0 mV |
| ss_cold_low | DAC.MO | 63.9 mV | GM.MA, 125.4 mV |
| ff_hot_low | DAC.MCD | 57.2 mV | CAS.MC2, 72.4 mV |
| ff_res_high | DAC.MO | 72.5 mV | CAS.MC2, 160.1 mV |
| ss_res_low | DAC.MO | 68.6 mV | GM.MA, 91.3 mV |

IBIAS was run from 75 to 125 % of I_DAC/4 at every corner and crossing with the op bench's IBIAS reference scaled, outside the suite. From −10 to +5 % every op row and every device holds. At +25 % M3 keeps 30.7 mV at slow_hot, and at −25 % the IDAC pin falls to 432.1 mV at ff_hot_low. Both stand in signoff/pending. The CAS stack moves CAS by about 20 mV at 125 °C over the tolerance, and the window between the pin minimum and M3's headroom is about 70 mV at 1.05 V.

`bomsen crosscheck --kit sg13g2 --corner tt --corner slow_hot` on the block holds every row (doc/crosscheck_sg13g2_block.md, at commit 9f9c645): gain +0.26 and +0.28 dB, f low 1.163 and 1.178, f high 1.085 and 1.101, M1 0.870 and 0.876, M2 1.062 and 1.088, R2 0.967 and 0.975, and the three together 1.006 and 1.025 at tt and slow_hot. tests/test_crosscheck.py holds the same at both corners.
