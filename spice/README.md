# Circuits

Each analog cell of gendramclock is one hand-written ngspice subcircuit in this folder, named after the cell. pll_analog.sp wires the leaf cells into the analog top level through clock_path.sp, which holds the oscillator, the dividers and the CML-to-CMOS buffers. The loop bench's settling run swaps clock_path for its fitted model of the same name and ports (benches/behavioural/clock_path_behav.sp), so the wiring is kept once. The kit is IHP SG13G2: npn13G2 for the CML blocks, sg13_hv_nmos and sg13_hv_pmos at AVDD, sg13_lv_nmos and sg13_lv_pmos at DVDD, rppd and rhigh resistors, cap_cmim capacitors. No ideal source, switch, delay or amplifier is used inside or between the cells.

## 1. Supplies and levels

The signal levels between cells are listed in the following table. Every cell must work at AVDD from 2.375 to 2.625 V and DVDD from 1.14 to 1.26 V over -40 to 105 C.

| Signal | Level |
|---|---|
| AVDD, DVDD | 2.5 V and 1.2 V nominal, 5% either way |
| CML inside a cell | high at AVDD, 300 mV single-ended swing, common mode about AVDD - 0.15 V |
| CML between cells (vco_p/m, i_p/m, q_p/m, out_p/m) | emitter-follower outputs, one Vbe below the CML levels (common mode about 1.4 V at typical), 300 mV single-ended swing, so that they can drive a lower pair directly |
| Static codes (band, icp, nsel, pre, cal_lo, cal_hi, bypass, en, rst) | DVDD levels, active high, level-shifted inside the AVDD cell that takes them |
| up, upb, dn, dnb, ref, fb, ck_i, ck_q, clk_mc | rail-to-rail DVDD |
| vctrl_p, vctrl_m | common mode 1.55 V, usable differential range +/- 0.5 V (each node 1.30 to 1.80 V), clamped to 1.2 and 1.9 V |
| vcm_ref, vcal_lo, vcal_hi | 1.550, 1.425 and 1.675 V, low impedance |
| iptat0 to iptat7 | current sinks into bias_ptat, 20 uA at 27 C and proportional to absolute temperature, compliant from 0.5 V to AVDD |
| iztc | current sink into bias_ptat, 20 uA flat over temperature, compliant from 0.5 V to AVDD |

Buses are written bit by bit, most significant bit first (band5 ... band0). A higher band code and a positive vctrl_p - vctrl_m both raise the oscillator frequency. Asserting up raises outp and lowers outm.

The cal and precharge references pair as follows: cal_lo connects vctrl_p to vcal_lo and vctrl_m to vcal_hi (-0.25 V differential), cal_hi the reverse (+0.25 V), and pre both to vcm_ref. pre, cal_lo and cal_hi never overlap. The reference low-pass filters of vco and chargepump are bypassed by their own port, bypass, so that the filter switches and the bias filters are controlled apart.

## 2. Cells and ports

The ports of each cell, in order, are listed in the following table. Buses are written bit by bit, and vco and chargepump carry a bypass port at the end.

| Cell | Ports |
|---|---|
| bias_ptat | avdd avss en iptat7 iptat6 iptat5 iptat4 iptat3 iptat2 iptat1 iptat0 iztc vcm_ref vcal_lo vcal_hi |
| refclk_rx | dvdd dvss pad ref |
| pfd | dvdd dvss ref fb rst up upb dn dnb |
| chargepump | avdd avss dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iztc outp outm bypass |
| loopfilter | avdd avss outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ibleed vctrl_p vctrl_m |
| vco | avdd avss vctrl_p vctrl_m band5 band4 band3 band2 band1 band0 iptat vco_p vco_m bypass |
| vco_delay | used only inside vco |
| vco_mixer | used only inside vco |
| vco_band_dac | used only inside vco |
| div2_quad | avdd avss clk_p clk_m iptat i_p i_m q_p q_m |
| div2 | avdd avss clk_p clk_m iptat out_p out_m |
| cml2cmos | avdd avss dvdd dvss in_p in_m iptat out |
| cml2cmos_dummy | avdd avss in_p in_m pbias |
| tspc_div678 | dvdd dvss clk nsel1 nsel0 rst fb |
| half_div2 | dvdd dvss in half out |
| clock_path | avdd avss dvdd dvss vctrl_p vctrl_m band5 ... band0 bypass nsel1 nsel0 div_rst ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ck_i ck_q clk_mc fb half (a level, not a leaf) |

The bias sinks are assigned in pll_analog as follows: iptat7 to vco, iptat6 to div2_quad, iptat5 to div2, iptat4 to iptat1 to the four cml2cmos, iptat0 to the loop filter's bleed, and iztc to the chargepump. cml2cmos_dummy takes no sink, because its pbias pin only copies the gate line of the clk_mc converter's PTAT diode (ib_mc). nsel selects the TSPC ratio: 0 divides by 6, 1 by 7 and 2 by 8, so N = 4 (6 + nsel).

half_div2 passes in to out while half is low, and divides it by 2 on its rising edges while half is high. One sits between refclk_rx and the pfd in pll_analog, and one after the TSPC in clock_path, so the pfd's two inputs pass through equal cells in both modes and pll_ctrl still gets the undivided ref. cml2cmos_dummy loads div2's slave outputs as the clk_mc converter loads its master outputs.

## 3. Estimated wire load

Schematic nets carry an estimated wire capacitance to ground, drawn with the kit's cparasitic element so that it follows the capacitance corner. The rule is applied once, as follows:
- every net inside a leaf cell carries 1 fF for each device terminal on it, and at least 2 fF (supply and ground nets excepted);
- every net between cells carries 10 fF in the level above that wires them (pll_analog, clock_path, and vco for its ring).

A port net of a leaf cell is counted in the cell for the terminals inside it, so a net between cells carries both.

div2_quad is the exception. It is drawn (layout/div2_quad.py), every bench simulates its extracted netlist, and its schematic carries no estimated load inside the cell, because the layout gives it. The nets between it and its neighbours keep their 10 fF in the level above.

## 4. Devices

MOS devices are instantiated with w, l and ng, and the kit computes junction areas and perimeters from them. npn13G2 devices give Nx, with about 1 mA a device at Nx = 1 for peak fT. No m= is placed on a subcircuit of the project's own; instances are repeated instead.
