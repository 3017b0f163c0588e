# bomsen

bomsen sizes the bias-and-read front end of a low-ohm resistive sensor and proves the sizing by building the front end on open PDKs. The block is the read stage of a magnetoresistive preamplifier: a Gm-C loop that forces N times a DAC current through a 30 Ω sensor, with a replica branch that sets the zero of the differential output. The SKY130 block (1.8 V) is built; the SG13G2 block (1.2 V) and most of the sizing tool are not yet.

## Set-up

```
make        # sets up .venv, netlists the SKY130 schematic, runs its benches at tt with plain ngspice and prints the figures
make test   # pytest, the SKY130 build from source, the guard ring check, the sign-off run and the pending list
```

`make build` netlists the schematics and benches with xschem and draws the layout with Magic into build/. Nothing under build/ is committed.

The machine must provide ngspice, xschem, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT` (default /opt/pdk) and the sign-off command. Python packages (numpy, scipy, sympy, spicelib, optuna, matplotlib, klayout, pytest) come from PyPI into .venv inside the clone. Every ngspice run uses one thread.

## Sign-off

The project needs the `signoff` command, installed on the machine. It runs the kit's DRC, Magic extraction with netgen LVS, parasitic extraction with resistance, and the project's benches on the extracted netlist at every corner and for the Monte Carlo rows. `make test` runs `signoff run signoff/read_stage_sky130.toml` whole and prints signoff/pending, the one list of what is not met yet. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

signoff/read_stage_sky130.limits.toml is the locked specification and is never edited here. signoff/read_stage_sky130.toml includes it and adds the cell, the benches and the project's own rows.

## Read stage

| Port | Kind | Use |
|---|---|---|
| VDD | supply | 1.8 V on SKY130 |
| VSS | ground | also the sensor return |
| SENSE | analog | sensor top terminal |
| IDAC | current | I_DAC drawn out of the pin by the bias DAC; the pin stays at or above 0.40 V on SKY130 at every corner |
| IBIAS | current | bias for the CAS stack, fed into the pin: I_DAC/4 from the DAC's reference, within ±25 %, tracking I_DAC over code and temperature |
| OUTP | analog | replica output, the zero of the differential output |
| OUTN | analog | signal output |

GM biases itself from its own constant-gm reference with a start-up circuit, so its transconductance holds over temperature whatever IBIAS does. The CAS stack takes IBIAS because its two diodes must track v(GS) of M1, whose current is N·I_DAC.

| File | Contents |
|---|---|
| xschem/sky130/ | read_stage, gm and cas_stack schematics and symbols |
| tb/sky130/ | op, ac, noise, psrr and startup testbenches |
| layout/sky130/ | Magic Tcl that draws the block from the schematic netlist |
| layout/guard_ring.py | proves a closed VSS tap ring around M2 and SENSE |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/design_review.rst | the design review findings and what covers each |

## SKY130 results

Figures after extraction with resistance, from the whole sign-off run of `make test` on a clean clone at commit 03ddbe3 (2026-12-22, SIGNOFF PASS). The Monte Carlo row took 40 mismatch samples at tt.

| Figure | Limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| op.bias_error_pct | ±5 % | −0.39 | −0.39 | −0.44 |
| op.bias_error_pct, mean and 3σ of 40 samples | ±5 % | −3.34 to 3.07 | | |
| ac.gain_db | ≥ 6 dB (datasheet ≥ 8.464) | 10.66 | 11.68 | 9.46 |
| ac.f_high_mhz | ≥ 150 MHz (datasheet ≥ 321.7) | 524 | 401 | 646 |
| ac.f_low_khz | stretch ≤ 200 kHz (datasheet ≤ 185.8) | 133 | 110 | 155 |
| noise.input_uv | ≤ 30 µV (datasheet ≤ 16.49) | 12.8 | 13.8 | 12.8 |
| psrr.psrr_10meg_db | ≥ 20 dB (datasheet ≥ 24.52) | 42.6 | 42.7 | 41.4 |
| op.supply_ma | ≤ 1.5 mA | 0.179 | 0.175 | 0.183 |
| startup.settle_us | ≤ 20 µs | 13.2 | 14.5 | 12.5 |
| startup.peak_pct | ≤ 110 % | 100 | 100 | 100 |
| op.idac_pin_mv | ≥ 400 mV | 696 | 607 | 750 |
| op.idac_margin_mv | ≥ 50 mV | 432 | 274 | 535 |

The gain stretch row (≥ 11 dB) is missed at tt and fast_cold. The datasheet rows were set once from the block's first whole sign-off run after extraction. That run had the decoupling array's return current in the VSS metal that references C1 and the CAS capacitor, which held PSRR to 27.5 dB. The decoupling now returns on its own metal 5 strap to the VSS port, so the PSRR row was set well below what the block now reaches. The crossings ran once outside CI on the extracted netlist (`make crossings`, doc/crossings_sky130.md).
