.subckt auroraring_stage in out sel0 sel1 vdd vss

* select decoder
* The raw bits feed every gate, so no inverters of sel0 and sel1 are needed. pick1 and pick2
* come from sel0 and sel1 gated by pick3_n, which saves four devices a stage.
xnor0_n0 pick0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds pick0 low only while inverter 0 idles
xnor0_n1 pick0 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor0_p0 nor0 sel0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ stiff high against the footer and gate coupling
xnor0_p1 pick0 sel1 nor0 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnand3_n0 nand3 sel0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stiff low against the header and gate coupling
xnand3_n1 pick3_n sel1 nand3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand3_p0 pick3_n sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sets the idle level only
xnand3_p1 pick3_n sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand1_n0 nand1 sel0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand1_n1 pick1_n pick3_n nand1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand1_p0 pick1_n sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand1_p1 pick1_n pick3_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand2_n0 nand2 sel1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand2_n1 pick2_n pick3_n nand2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand2_p0 pick2_n sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand2_p1 pick2_n pick3_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* select drivers
* Every ring edge couples into the selects through the gate channel and the footer.
* Drivers of 1/1.5 um hold them, worth 7 ps of stage delay at ss_cold over minimum devices.
xbar0_n pick0_n pick0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbar0_p pick0_n pick0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xbuf1_n pick1 pick1_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf1_p pick1 pick1_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xbuf2_n pick2 pick2_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf2_p pick2 pick2_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xbuf3_n pick3 pick3_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf3_p pick3 pick3_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* inverter 0, power-gated, behind its own gate
* Junction areas are those of the drawn tile. Each inverter is a diffusion of its own at the
* tile's input edge; the two gates of a half share their output row; the headers and footers are
* two horizontal fingers each, in stacks whose supply rows the two of a half share.
xhead0 rail0 pick0_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.41p as=3.0p pd=6.47u ps=16.0u  $ four times the inverter; two 6 um fingers span the tile's header stack
xinv0_p inv0 in rail0 vdd sg13_lv_pmos w=3u l=0.13u ad=1.155p as=1.155p pd=6.77u ps=6.77u  $ stage delay within 3% from 0.75 to 1.5 times these sizes
xinv0_n inv0 in ground0 vss sg13_lv_nmos w=2.4u l=0.13u ad=0.924p as=0.924p pd=5.57u ps=5.57u  $ wider than 2 um to bring the ss_cold fall down to the rise
xfoot0 ground0 pick0 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 ad=1.128p as=2.41p pd=5.27u ps=12.97u  $ four times the inverter, two 4.8 um fingers
xgate0_n inv0 pick0 out vss sg13_lv_nmos w=1.8u l=0.13u ad=0.693p as=0.423p pd=4.37u ps=2.27u  $ balances rise and fall at ss_cold, 1.2/1.8 or 2.2/3.3 um are 4% slower
xgate0_p inv0 pick0_n out vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.924p as=0.564p pd=5.57u ps=2.87u  $ a wider device adds more ring load than it saves

* inverter 1, power-gated, behind its own gate
xhead1 rail1 pick1_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.41p as=3.0p pd=6.47u ps=16.0u
xinv1_p inv1 in rail1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.155p as=1.155p pd=6.77u ps=6.77u
xinv1_n inv1 in ground1 vss sg13_lv_nmos w=2.4u l=0.13u ad=0.924p as=0.924p pd=5.57u ps=5.57u
xfoot1 ground1 pick1 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 ad=1.128p as=2.41p pd=5.27u ps=12.97u
xgate1_n inv1 pick1 out vss sg13_lv_nmos w=1.8u l=0.13u ad=0.693p as=0.423p pd=4.37u ps=2.27u
xgate1_p inv1 pick1_n out vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.924p as=0.564p pd=5.57u ps=2.87u

* inverter 2, power-gated, behind its own gate
xhead2 rail2 pick2_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.41p as=3.0p pd=6.47u ps=16.0u
xinv2_p inv2 in rail2 vdd sg13_lv_pmos w=3u l=0.13u ad=1.155p as=1.155p pd=6.77u ps=6.77u
xinv2_n inv2 in ground2 vss sg13_lv_nmos w=2.4u l=0.13u ad=0.924p as=0.924p pd=5.57u ps=5.57u
xfoot2 ground2 pick2 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 ad=1.128p as=2.41p pd=5.27u ps=12.97u
xgate2_n inv2 pick2 out vss sg13_lv_nmos w=1.8u l=0.13u ad=0.693p as=0.423p pd=4.37u ps=2.27u
xgate2_p inv2 pick2_n out vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.924p as=0.564p pd=5.57u ps=2.87u

* inverter 3, power-gated, behind its own gate
xhead3 rail3 pick3_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.41p as=3.0p pd=6.47u ps=16.0u
xinv3_p inv3 in rail3 vdd sg13_lv_pmos w=3u l=0.13u ad=1.155p as=1.155p pd=6.77u ps=6.77u
xinv3_n inv3 in ground3 vss sg13_lv_nmos w=2.4u l=0.13u ad=0.924p as=0.924p pd=5.57u ps=5.57u
xfoot3 ground3 pick3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=2 ad=1.128p as=2.41p pd=5.27u ps=12.97u
xgate3_n inv3 pick3 out vss sg13_lv_nmos w=1.8u l=0.13u ad=0.693p as=0.423p pd=4.37u ps=2.27u
xgate3_p inv3 pick3_n out vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.924p as=0.564p pd=5.57u ps=2.87u

.ends
