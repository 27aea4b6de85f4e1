* ---------------------------------------------------------------------------
* ramp_steps.spice    Time-step control of the ramp deck
* ---------------------------------------------------------------------------

* Corners every 0.1 ns over each clock edge, where the linear 1 ns edge enters
* the clock buffer. t0 is the first rising edge.
.subckt step_edges VSS t0=0
vedge  BE VSS pwl(0n 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0 0.9n 1 1n 0
+ 1.1n 1 1.2n 0 500n 0 500.1n 1 500.2n 0 500.3n 1 500.4n 0 500.5n 1 500.6n 0 500.7n 1
+ 500.8n 0 500.9n 1 501n 0 501.1n 1 501.2n 0 1000n 0) r=0 td={t0}
redge  BE VSS 1meg
.ends step_edges

* Step governors. A breakpoint costs about four time points, since ngspice
* cuts the next step to a tenth and restarts at first order, so a train of
* them is a dear way to hold the step down. A governor is a pair of 1 pF
* capacitors on nodes of their own, driven in quadrature about 1 V, whose
* truncation error holds the step near one size wherever its amplitude is up.
* The step goes as the period of the wave times the cube root of offset over
* amplitude (gear, reltol 1e-4, trtol 7). The governors read the nodes that
* they follow and load nothing. Outside the windows the deck's largest step of
* 4 ns holds.
*
* Window A, about 1 ns, the largest step that the 2 ns breakpoint train gave
* there: the first 320 ns after each rising clock edge (the shaped SUM-switch
* edge and its sensing, the bottom switch, the D1, D2 and D3 delays, ph1e and
* ph1, latest at slow_cold) and the first 120 ns after each falling one (ph1
* off, the D2 and D3 delays, the turn-on of ph2, the transfer and the D1
* delay). Each part opens over 12 ns ahead of its clock edge and closes over
* 4 ns.
*
* Window B, about 0.2 ns: while a node that it follows crosses 0.2 to 0.8
* VDDL in the first 450 ns after a rising edge. It follows the RC node D1_B
* of the ph1e delay, where ph1e rises behind a slow input into two cascaded
* gates and the ramp's stops fell, at 70, 130 and 240 ns after the edge at
* fast_hot, tt and slow_cold and in every mismatch sample. It also follows
* the outputs of the SUM-switch gates' sense inverters (F_P2HN, C_P2HN),
* which move about three times faster than the RC delays and release the
* bottom-plate gate behind them, whose fast fall stopped a mismatch ramp
* under window A's 1 ns steps.
.func step_phase(t, t0) {(t - t0) - 1u*floor((t - t0)/1u)}
.func step_rise(p, a) {(p < a) ? 0 : ((p < a + 4n) ? 0.5*(1 - cos(pi*(p - a)/4n)) : 1)}
.func step_ramp(p, a) {(p < a) ? 0 : ((p < a + 12n) ? 0.5*(1 - cos(pi*(p - a)/12n)) : 1)}
.func step_win_a(p) {1 - step_rise(p, 316n) + step_ramp(p, 484n) - step_rise(p, 616n) + step_ramp(p, 984n)}
.func step_win_b(p) {1 - step_rise(p, 446n) + step_ramp(p, 984n)}
.func step_band(v, vddl) {(abs(v - 0.5*vddl) < 0.3*vddl) ? 0.5*(1 + cos(pi*(v - 0.5*vddl)/(0.3*vddl))) : 0}

.subckt step_governor VSS t0=0
.param wave_a=7.5n amp_a=0.036
bga1   GA1 VSS v = 1 + {amp_a}*step_win_a(step_phase(time, {t0}))*(1 - cos(2*pi*time/{wave_a}))
bga2   GA2 VSS v = 1 + {amp_a}*step_win_a(step_phase(time, {t0}))*sin(2*pi*time/{wave_a})
cga1   GA1 VSS 1p
cga2   GA2 VSS 1p
.ends step_governor

.subckt step_band_governor NODE VDDL VSS t0=0
.param wave_b=3n amp_b=0.3
bgb1   GB1 VSS v = 1 + {amp_b}*step_win_b(step_phase(time, {t0}))*step_band(v(NODE), v(VDDL))*(1 - cos(2*pi*time/{wave_b}))
bgb2   GB2 VSS v = 1 + {amp_b}*step_win_b(step_phase(time, {t0}))*step_band(v(NODE), v(VDDL))*sin(2*pi*time/{wave_b})
cgb1   GB1 VSS 1p
cgb2   GB2 VSS 1p
.ends step_band_governor
