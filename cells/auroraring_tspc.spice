.subckt auroraring_tspc clk rst_n hold q qb vdd vss

* input stage, x follows not z while clk is low
xp_x1 sx clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sets x within a short low phase
xp_x2 x z sx vdd sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn_x x z vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u  $ has the whole high phase

* hold
* A full count keeps x low, so y never evaluates and q stays high. The pull-down overrides the
* input stage while clk is low, which keeps every device out of the clock path.
xn_hold x hold vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ outruns the two pmos in series

* precharged stage, y evaluates while clk is high
* The clocked device sits next to y, so sy is already discharged when clk rises and y falls at
* once.
xp_y y clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ precharge within a short low phase
xn_y2 y clk sy vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ y must fall early in a short high phase
xn_y1 sy x vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* output stage, z is the state and feeds the input stage back
xp_z z y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ z must pass the keeper threshold before y precharges
xn_z1 z y sz vss sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn_z2 sz clk vss vss sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clear
* Clear pulls z high (q low) and y low, so z holds even if clk is high. The y pull-down is long,
* because it fights the precharge while clk is low and clear is asserted.
xn_rst rst rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp_rst rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn_ry y rst vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp_rz z rst_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* keepers
* Every node that floats once the clock stops gets a keeper, so the count survives a stopped
* ring at either clock level. Each keeper is gated so that it never acts against an evaluation
* that has just started. The z keeper takes its sense from a small inverter of its own and not
* from q, because q carries the counter load and would settle a half-switched z back to the
* old state.
xn_fb fb z vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp_fb fb z vdd vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xp_kz1 kz fb vdd vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xp_kz2 z clk kz vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xn_kz1 z fb nkz vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_kz2 nkz y vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_yb yb y vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp_yb yb y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp_ky y yb vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_ky1 y yb sky vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_ky2 sky clk vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_xb xb x vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp_xb xb x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_kx1 x xb skx vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_kx2 skx clk vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* outputs
xn_q q z vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ light on z, q has the rest of the count to settle
xp_q q z vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn_qb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp_qb qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* wire loads
xwire_x x vss cparasitic c=0.3f
xwire_y y vss cparasitic c=0.3f
xwire_z z vss cparasitic c=0.4f
xwire_fb fb vss cparasitic c=0.1f
xwire_sx sx vss cparasitic c=0.1f
xwire_sy sy vss cparasitic c=0.1f
xwire_sz sz vss cparasitic c=0.1f
xwire_kz kz vss cparasitic c=0.1f
xwire_nkz nkz vss cparasitic c=0.1f
xwire_rst rst vss cparasitic c=0.2f
xwire_sky sky vss cparasitic c=0.1f
xwire_skx skx vss cparasitic c=0.1f
xwire_yb yb vss cparasitic c=0.2f
xwire_xb xb vss cparasitic c=0.2f
.ends
