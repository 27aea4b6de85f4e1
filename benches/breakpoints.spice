* ---------------------------------------------------------------------------
* breakpoints.spice    Time-step control for the long decks
* ---------------------------------------------------------------------------

* The kit's PSP devices are compiled models, and ngspice does not recover from
* one failed Newton attempt on them, which a fast edge after a long quiet
* stretch brings about. This source drives only a resistor and puts a
* breakpoint every 2 ns for 320 ns after each rising clock edge (the shaped
* SUM-switch edge, the bottom switch and ph1 follow it, latest at slow_cold)
* and for 64 ns after each falling one. t0 is the first rising edge.

.subckt step_breakpoints VSS t0=0
vbp    BP VSS pwl(0n 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1 20n 0 22n 1 24n 0 26n 1 28n 
+ 0 30n 1 32n 0 34n 1 36n 0 38n 1 40n 0 42n 1 44n 0 46n 1 48n 0 50n 1 52n 0 54n 1 56n 0 58n 1 60n 0 
+ 62n 1 64n 0 66n 1 68n 0 70n 1 72n 0 74n 1 76n 0 78n 1 80n 0 82n 1 84n 0 86n 1 88n 0 90n 1 92n 0 
+ 94n 1 96n 0 98n 1 100n 0 102n 1 104n 0 106n 1 108n 0 110n 1 112n 0 114n 1 116n 0 118n 1 120n 0 
+ 122n 1 124n 0 126n 1 128n 0 130n 1 132n 0 134n 1 136n 0 138n 1 140n 0 142n 1 144n 0 146n 1 148n 0 
+ 150n 1 152n 0 154n 1 156n 0 158n 1 160n 0 162n 1 164n 0 166n 1 168n 0 170n 1 172n 0 174n 1 176n 0 
+ 178n 1 180n 0 182n 1 184n 0 186n 1 188n 0 190n 1 192n 0 194n 1 196n 0 198n 1 200n 0 202n 1 204n 0 
+ 206n 1 208n 0 210n 1 212n 0 214n 1 216n 0 218n 1 220n 0 222n 1 224n 0 226n 1 228n 0 230n 1 232n 0 
+ 234n 1 236n 0 238n 1 240n 0 242n 1 244n 0 246n 1 248n 0 250n 1 252n 0 254n 1 256n 0 258n 1 260n 0 
+ 262n 1 264n 0 266n 1 268n 0 270n 1 272n 0 274n 1 276n 0 278n 1 280n 0 282n 1 284n 0 286n 1 288n 0 
+ 290n 1 292n 0 294n 1 296n 0 298n 1 300n 0 302n 1 304n 0 306n 1 308n 0 310n 1 312n 0 314n 1 316n 0 
+ 318n 1 320n 0 500n 0 502n 1 504n 0 506n 1 508n 0 510n 1 512n 0 514n 1 516n 0 518n 1 520n 0 522n 1 
+ 524n 0 526n 1 528n 0 530n 1 532n 0 534n 1 536n 0 538n 1 540n 0 542n 1 544n 0 546n 1 548n 0 550n 1 
+ 552n 0 554n 1 556n 0 558n 1 560n 0 562n 1 564n 0 1000n 0) r=0 td={t0}
rbp    BP VSS 1meg
.ends step_breakpoints
