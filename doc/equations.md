# Read stage equations

bomsen/equations.py holds the read stage equations of "Development of a CMOS Preamplifier for Single Ended Magnetoresistive Heads" (sections 4, 6.2 and 6.3) in sympy, each in the form that the tool uses. Where that form departs from the thesis, the thesis's own expression stays beside it, and `bomsen crosscheck` prints both. Only the tool's form is held to the tolerances (1 dB on gain, 25 % on each pole, 30 % in power on each of M1, M2 and R2's noise and 20 % on the three together).

## Symbols

| Symbol | Meaning | Source in the op |
|---|---|---|
| Rmr, R2 | sensor and load resistance | rsensor, xdut.xr2 |
| gm1, gmb1, gds1 | M1 (cascode) | xdut.xm1 |
| gm2, gmb2, gds2 | M2 (input device, source on SENSE, body on VSS) | xdut.xm2 |
| gms2 | gm2 + gmb2, what the source of M2 presents to SENSE | |
| C_p1, C_p2, C_p3 | node capacitance at OUTN, at the drain of M2 and at SENSE, bench loads included | charge matrix of every device |
| C_gd2, C_gs2 | M2's gate-drain and gate-source capacitance | xdut.xm2 |
| C_g | node capacitance at M2's gate (C1, M2, GM's output) | charge matrix |
| G_m | GM's transconductance | GM's devices |
| Γ, K, b | thermal factor, flicker coefficient and slope of a device's drain noise, 4kTΓgm + K/f^b | noise run of the device alone |

## Equations

| Figure | Thesis form | Tool's form |
|---|---|---|
| midband gain (equation 5) | R2 / (Rmr + 1/gm2) | R2 / (Rmr + 1/gms2) |
| low pole (equation 6) | G_m R2 / (C1 (Rmr + 1/gm2)) | G_m R2 gm2 / ((C1 + C_gs2)(1 + gms2 Rmr)) |
| poles (equation 8) | gm1/C_p2, (1/Rmr + gm2)/C_p3, 1/(R2 C_p1) | gm1/C_p2, (1/Rmr + gms2)/C_p3, 1/(R2 C_p1) |
| f high (equation 7) | −3 dB point of the three-pole expression | the same, with the tool's poles and gm1 gms2 in the numerator |
| gm2_eff (equation 11) | gm2 / (1 + gm2 Rmr) | gm2 / (1 + gms2 Rmr) |
| gm1_eff (equation 14) | gm1 / (1 + gm1 r_ds2 (1 + Rmr gm2)) | gm1 / (1 + gds1 R2 + (gm1 + gmb1 + gds1) Z_d2) |
| Z_d2 | r_ds2 (1 + Rmr gm2) | 1 / (G_d2 + j2πf C_p2), G_d2 = (gds2 + gm2 C_gd2/C_g) / (1 + (gms2 + gds2) Rmr) |
| referral (equations 15 and 18) | Rmr² | (Rmr + 1/gms2)² |
| drain noise (section 4) | (2/3)·4kT g_do + K_f/f | 4kTΓ gm + K/f^b, fitted |

Each device's input noise is its drain noise times |gm_eff/gm|² times the referral, and R2's is 4kT/R2 times the referral. These are the reasons for each change:

- The body of M2 sits at VSS while its source moves with SENSE, so the source presents gm2 + gmb2. With gm2 alone the gain at tt reads 12.18 dB against ngspice's 12.55 dB, and M2's noise read 1.30 of ngspice in power (the crosscheck at commit 557f6d3).
- Equations 15 and 18 refer the output current by Rmr², which is the gain of a current source and not of a voltage at the sensor. For R2 alone that reads 0.40 of ngspice at tt.
- Above the low pole GM's output is a current source, so M2's gate is held only by C_g. It follows the drain of M2 through C_gd2 (0.68 % at tt), and M2 turns that into current. On the SKY130 block at tt this term adds 0.70 times the conductance of the degenerated r_ds2. An ac run of the noise bench with a 1 A ac current across M1, outside the suite at commit 557f6d3, showed it: the differential output was 1.32 V at 1 MHz, and 0.76 V with 1 µF added from the gate to VSS.
- The whole capacitance at the drain of M2 (Cdb2, Cgd2, Cgs1 and Csb1) sits in parallel with M2's output resistance. Above about 40 MHz it, not the resistance, sets how much of M1's noise reaches OUTN.
- M1 has L = 0.15 µm and gm1/gds1 near 12, so its source presents gm1 + gmb1 + gds1 and its drain load adds gds1 R2, where the thesis takes gm1 ≫ gds1 (section 6.3.3).
- g_do has no source in the operating point and 2/3 does not hold for short channels, so Γ, K and b are fitted from a noise run of each device alone at its own terminal voltages.
- The pole capacitances hold the bench loads (0.5 pF at each output, 2 pF at SENSE, GM's input), which set f high far more than the devices alone.

The equations hold a saturated cascode. Where a sizing puts M1 or M2 in triode at a corner, gain, poles and M1's noise all come out wrong (below).

## Worked example at tt

The block (candidate 323) at tt, from the op bench on the schematic: Rmr = 30.0 Ω, R2 = 200.9 Ω, gm1 = 40.05 mS, gmb1 = 3.965 mS, gds1 = 3.281 mS, gm2 = 51.50 mS, gmb2 = 10.53 mS, gds2 = 0.504 mS, C_p1 = 1.142 pF, C_p2 = 0.777 pF, C_p3 = 4.750 pF, C_gd2 = 0.352 pF, C_g = 51.52 pF, C1 = 47.27 pF, C_gs2 = 3.520 pF, G_m = 10.11 µS, Γ1 = 1.287, Γ2 = 1.825. tests/test_equations.py holds each line below against the code.

| Figure | Tool's form | Thesis form | ngspice |
|---|---|---|---|
| gain | 200.9 / (30 + 16.12) = 4.356, 12.78 dB | 200.9 / (30 + 19.42) = 4.065, 12.18 dB | 12.55 dB |
| low pole | 1.046e-4 / (50.79 pF · 2.861) = 114.6 kHz | 138.4 kHz | 113.9 kHz |
| poles | 8.20 GHz, 3.20 GHz, 693.7 MHz | 8.20 GHz, 2.84 GHz, 693.7 MHz | |
| f high | 660.2 MHz | 653.6 MHz | 629.2 MHz |
| M2 thermal density | 4kT · 1.825 · 51.50 mS / 62.03 mS² = 4.049e-19 V²/Hz | 2.165e-19 V²/Hz | |
| R2 density | 4kT / 200.9 · 46.12² = 1.755e-19 V²/Hz | 7.426e-20 V²/Hz | |
| G_d2 | (0.504 + 51.50 · 0.352/51.52) mS / 2.876 = 0.297 mS, 3362 Ω | r_ds2 (1 + Rmr gm2) = 5051 Ω | |
| M1 fraction below 1 MHz | 1 / (1 + 0.659 + 47.30 mS · 3362 Ω)² = 1/160.7² | 1/203.3² | |
| M1 thermal density at 100 MHz | 2.600e-22 V²/Hz, 3.7 times its value below the drain pole | | |
| M1, 1 to 100 MHz | 0.0627 µV² | 0.0113 µV² | 0.0798 µV² |
| M2, 1 to 100 MHz | 53.89 µV² | 28.81 µV² | 60.07 µV² |
| R2, 1 to 100 MHz | 17.37 µV² | 7.35 µV² | 18.28 µV² |

The integrated rows come from the crosscheck report, doc/crosscheck_sky130.md, which also holds slow_hot and two other sizings of the search.

## The thesis's own noise check

Section 6.4 of the thesis predicts that quadrupling W2 cuts M2's flicker noise density to 0.47 of its value, and compares that with the total integrated noise of its Table 7 for W2 = 1000 and 4000 µm, 29.5/60.6 = 0.49. The 0.47 is a ratio of noise power density, while Table 7 gives integrated noise voltage, so the two are not the same kind of figure. In power, Table 7 gives (29.5/60.6)² = 0.24, half the prediction. The check therefore does not show that the equations hold, and it cannot show the error of the Rmr² referral either, because a ratio cancels any factor common to both widths.
