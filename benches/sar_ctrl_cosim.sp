* sar_ctrl in the whole-channel benches: its synthesised gate-level netlist on the kit's cell
* models, run in Icarus and coupled to ngspice by d_cosim. Its transistors are not simulated here;
* the macro's netlist of kit cells stays XCTRL in circuits/delsar.sp. The bench defines the
* d_cosim model sar_ctrl_netlist, since only the bench knows where the compiled netlist lies.
.subckt sar_ctrl_cosim CLK PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5
+ D0 D1 D2 D3 D4 D5 DV

* input pins as the netlist loads them, from the typical Liberty
* (CLK: 21 flops and an inverter; PD: one inverter; CMP: six gate inputs)
cpin_clk CLK 0 61f
cpin_pd PD 0 3f
cpin_cmp CMP 0 19f

* the cells switch at half the supply
ain [CLK PD CMP] [clk_d pd_d cmp_d] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* first net on the wrapper's highest bit (benches/logic/sar_ctrl_cosim.sv)
acosim [clk_d pd_d cmp_d] [lat_d trk_d pen5_d pen4_d pen3_d pen2_d pen1_d pen0_d
+ nen5_d nen4_d nen3_d nen2_d nen1_d nen0_d d5_d d4_d d3_d d2_d d1_d d0_d dv_d] sar_ctrl_netlist

* output drivers: a ramp to 0 or vdd through about the output resistance of a single-strength
* kit cell. Into these loads they give 105 to 200 ps edges (10 to 90%), the rise the slower; the
* transistor netlist gives 120 to 210 ps, and up to 390 ps where a nor2 pulls up a DAC gate line.
* XSPICE's default 1 ns edges would be five times too slow. An unknown level shows as half vdd.
aout [lat_d trk_d pen0_d pen1_d pen2_d pen3_d pen4_d pen5_d nen0_d nen1_d nen2_d nen3_d nen4_d
+ nen5_d d0_d d1_d d2_d d3_d d4_d d5_d dv_d] [LAT_S TRK_S PEN0_S PEN1_S PEN2_S PEN3_S PEN4_S
+ PEN5_S NEN0_S NEN1_S NEN2_S NEN3_S NEN4_S NEN5_S D0_S D1_S D2_S D3_S D4_S D5_S DV_S] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=50p
rout_lat LAT_S LAT 2k
rout_trk TRK_S TRK 2k
rout_pen0 PEN0_S PEN0 2k
rout_pen1 PEN1_S PEN1 2k
rout_pen2 PEN2_S PEN2 2k
rout_pen3 PEN3_S PEN3 2k
rout_pen4 PEN4_S PEN4 2k
rout_pen5 PEN5_S PEN5 2k
rout_nen0 NEN0_S NEN0 2k
rout_nen1 NEN1_S NEN1 2k
rout_nen2 NEN2_S NEN2 2k
rout_nen3 NEN3_S NEN3 2k
rout_nen4 NEN4_S NEN4 2k
rout_nen5 NEN5_S NEN5 2k
rout_d0 D0_S D0 2k
rout_d1 D1_S D1 2k
rout_d2 D2_S D2 2k
rout_d3 D3_S D3 2k
rout_d4 D4_S D4 2k
rout_d5 D5_S D5 2k
rout_dv DV_S DV 2k
.ends sar_ctrl_cosim
