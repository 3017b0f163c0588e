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
