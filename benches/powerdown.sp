whole channel held in power-down with the reference current left on
.param iref=10u
.csparam vddc={vdd}

vdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}
vmid VMID 0 {vmid}

* the reference stays on; its pmos source saturates against its own supply once the pin opens
vref VREF 0 {vdd}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IPIN RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpin IPIN IREF 0

* power-down held, the clock stopped low, both through kit inverters; the controller sits on
* DVDD, held in reset by PD, so a running clock reaches AVDD only through the reset outputs, which
* do not move: a stopped clock lets the 20 us transient take long steps
vclkb CLKS 0 {vdd}
rclk CLKS CLKB 5k
cclk CLKB 0 100f
xclk CLK CLKB DVDD 0 sg13g2_inv_1
vpdb PDS 0 0
rpd PDS PDB 5k
cpd PDB 0 100f
xpd PD PDB DVDD 0 sg13g2_inv_1

vsrc SRC 0 0.75
rsrc SRC VIN 10k

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/delsar.sp
xdut AVDD 0 VIN VMID IREF PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5
+ delsar_analog

* the controller acts as its synthesised gate-level netlist on the kit's cell models, run in
* Icarus through d_cosim; its transistors are not simulated in this bench (the macro's netlist,
* circuits/delsar.sp, keeps them), and DVDD is not metered
.model sar_ctrl_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/sar_ctrl_cosim.vvp"]
+ delay=400p
.include $ROOT/benches/sar_ctrl_cosim.sp
xctrl CLK PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 D0 D1 D2 D3 D4 D5
+ DV sar_ctrl_cosim

.options method=gear reltol=1e-4
.control
save i(vdd) i(vpin)
* steps of up to 50 ns: nothing switches, and the leakage settles over microseconds
tran 50n 20u
* leakage settles slowly through the floating bias lines: average the last 5 us
* a failed measure keeps its old value: start both where no real current can be
let iavdd = 1
let ipin = -1
meas tran iavdd avg i(vdd) from=15u to=20u
meas tran ipin avg i(vpin) from=15u to=20u
if iavdd = 1 or ipin = -1
  echo "powerdown: no supply or pin current"
  quit 1
end
let idd = (-iavdd + ipin)*1e9
echo "idd_na = $&idd"
let pin_na = ipin*1e9
echo "iref_pin_na = $&pin_na"
.endc
.end
