tdc bench
* One comparison per clk cycle. t_stop - t_start steps by 4 ps from -100 to +100 ps, where the
* LSB, offset and code widths are read, and by 20 ps out to -200 and +200 ps, so that both ends
* clip even at an LSB of 25 ps.
vsup vdd 0 {vdd}

* Inverted sources through kit inverters
vck ckn 0 pulse({vdd} 0 1n 25p 25p 5n 10n)
vst stn 0 pulse({vdd} 0 5n 25p 25p 0.8n 10n)
vsp spn 0 pwl(0 {vdd} 4.800n {vdd} 4.825n 0 5.625n 0 5.650n {vdd}
+ 14.820n {vdd} 14.845n 0 15.645n 0 15.670n {vdd}
+ 24.840n {vdd} 24.865n 0 25.665n 0 25.690n {vdd}
+ 34.860n {vdd} 34.885n 0 35.685n 0 35.710n {vdd}
+ 44.880n {vdd} 44.905n 0 45.705n 0 45.730n {vdd}
+ 54.900n {vdd} 54.925n 0 55.725n 0 55.750n {vdd}
+ 64.904n {vdd} 64.929n 0 65.729n 0 65.754n {vdd}
+ 74.908n {vdd} 74.933n 0 75.733n 0 75.758n {vdd}
+ 84.912n {vdd} 84.937n 0 85.737n 0 85.762n {vdd}
+ 94.916n {vdd} 94.941n 0 95.741n 0 95.766n {vdd}
+ 104.920n {vdd} 104.945n 0 105.745n 0 105.770n {vdd}
+ 114.924n {vdd} 114.949n 0 115.749n 0 115.774n {vdd}
+ 124.928n {vdd} 124.953n 0 125.753n 0 125.778n {vdd}
+ 134.932n {vdd} 134.957n 0 135.757n 0 135.782n {vdd}
+ 144.936n {vdd} 144.961n 0 145.761n 0 145.786n {vdd}
+ 154.940n {vdd} 154.965n 0 155.765n 0 155.790n {vdd}
+ 164.944n {vdd} 164.969n 0 165.769n 0 165.794n {vdd}
+ 174.948n {vdd} 174.973n 0 175.773n 0 175.798n {vdd}
+ 184.952n {vdd} 184.977n 0 185.777n 0 185.802n {vdd}
+ 194.956n {vdd} 194.981n 0 195.781n 0 195.806n {vdd}
+ 204.960n {vdd} 204.985n 0 205.785n 0 205.810n {vdd}
+ 214.964n {vdd} 214.989n 0 215.789n 0 215.814n {vdd}
+ 224.968n {vdd} 224.993n 0 225.793n 0 225.818n {vdd}
+ 234.972n {vdd} 234.997n 0 235.797n 0 235.822n {vdd}
+ 244.976n {vdd} 245.001n 0 245.801n 0 245.826n {vdd}
+ 254.980n {vdd} 255.005n 0 255.805n 0 255.830n {vdd}
+ 264.984n {vdd} 265.009n 0 265.809n 0 265.834n {vdd}
+ 274.988n {vdd} 275.013n 0 275.813n 0 275.838n {vdd}
+ 284.992n {vdd} 285.017n 0 285.817n 0 285.842n {vdd}
+ 294.996n {vdd} 295.021n 0 295.821n 0 295.846n {vdd}
+ 305.000n {vdd} 305.025n 0 305.825n 0 305.850n {vdd}
+ 315.004n {vdd} 315.029n 0 315.829n 0 315.854n {vdd}
+ 325.008n {vdd} 325.033n 0 325.833n 0 325.858n {vdd}
+ 335.012n {vdd} 335.037n 0 335.837n 0 335.862n {vdd}
+ 345.016n {vdd} 345.041n 0 345.841n 0 345.866n {vdd}
+ 355.020n {vdd} 355.045n 0 355.845n 0 355.870n {vdd}
+ 365.024n {vdd} 365.049n 0 365.849n 0 365.874n {vdd}
+ 375.028n {vdd} 375.053n 0 375.853n 0 375.878n {vdd}
+ 385.032n {vdd} 385.057n 0 385.857n 0 385.882n {vdd}
+ 395.036n {vdd} 395.061n 0 395.861n 0 395.886n {vdd}
+ 405.040n {vdd} 405.065n 0 405.865n 0 405.890n {vdd}
+ 415.044n {vdd} 415.069n 0 415.869n 0 415.894n {vdd}
+ 425.048n {vdd} 425.073n 0 425.873n 0 425.898n {vdd}
+ 435.052n {vdd} 435.077n 0 435.877n 0 435.902n {vdd}
+ 445.056n {vdd} 445.081n 0 445.881n 0 445.906n {vdd}
+ 455.060n {vdd} 455.085n 0 455.885n 0 455.910n {vdd}
+ 465.064n {vdd} 465.089n 0 465.889n 0 465.914n {vdd}
+ 475.068n {vdd} 475.093n 0 475.893n 0 475.918n {vdd}
+ 485.072n {vdd} 485.097n 0 485.897n 0 485.922n {vdd}
+ 495.076n {vdd} 495.101n 0 495.901n 0 495.926n {vdd}
+ 505.080n {vdd} 505.105n 0 505.905n 0 505.930n {vdd}
+ 515.084n {vdd} 515.109n 0 515.909n 0 515.934n {vdd}
+ 525.088n {vdd} 525.113n 0 525.913n 0 525.938n {vdd}
+ 535.092n {vdd} 535.117n 0 535.917n 0 535.942n {vdd}
+ 545.096n {vdd} 545.121n 0 545.921n 0 545.946n {vdd}
+ 555.100n {vdd} 555.125n 0 555.925n 0 555.950n {vdd}
+ 565.120n {vdd} 565.145n 0 565.945n 0 565.970n {vdd}
+ 575.140n {vdd} 575.165n 0 575.965n 0 575.990n {vdd}
+ 585.160n {vdd} 585.185n 0 585.985n 0 586.010n {vdd}
+ 595.180n {vdd} 595.205n 0 596.005n 0 596.030n {vdd}
+ 605.200n {vdd} 605.225n 0 606.025n 0 606.050n {vdd})
xbck ckn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbst stn 0 0 vdd vdd start sky130_fd_sc_hd__inv_2
xbsp spn 0 0 vdd vdd stop sky130_fd_sc_hd__inv_2

xdut vdd 0 start stop clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* Logic inputs on every bit
xl15 q15 0 0 vdd vdd l15 sky130_fd_sc_hd__inv_1
xl14 q14 0 0 vdd vdd l14 sky130_fd_sc_hd__inv_1
xl13 q13 0 0 vdd vdd l13 sky130_fd_sc_hd__inv_1
xl12 q12 0 0 vdd vdd l12 sky130_fd_sc_hd__inv_1
xl11 q11 0 0 vdd vdd l11 sky130_fd_sc_hd__inv_1
xl10 q10 0 0 vdd vdd l10 sky130_fd_sc_hd__inv_1
xl9 q9 0 0 vdd vdd l9 sky130_fd_sc_hd__inv_1
xl8 q8 0 0 vdd vdd l8 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl1 q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl0 q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1

* Tighten reltol to hold the edge timing to about 1 ps. At the default 1e-3 with 20 ps steps,
* a decision near its threshold moves by 2 ps from cycle to cycle and the word goes non-monotonic.
.option reltol=1e-4

.control
set num_threads=1
option klu
* Cap the step at 20 ps. At 40 ps the chains lose a few ps a stage and the word goes non-monotonic.
tran 10p 622n 0 20p
set wr_singlescale
set wr_vecnames
wrdata tdc.txt v(start) v(stop) v(clk) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
