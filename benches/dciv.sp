dc output characteristic of the power cell at peak gate drive
.include cells/power_cell.spice
.include benches/package.spice

Lground vss 0 {lground}
Vstack drn vss {vdd}
Vgate gate vss 0.65
Vcascode cg vss 1.6
Xcell gate drn cg vss power_cell

* cascode gate as the tracking generator sets it, a diode-connected hv finger over 0.9 V
XMreplica replica replica reference 0 sg13_hv_nmos w=5u l=0.45u ng=1
Vreference reference 0 0.9
Ireplica 0 replica 1.1u

.control
set num_threads=1
let vgq = 0.65
let vcg = 1.6
let stack = 0
let mid_off = 0
op
let vcg = v(replica)
alter vcascode dc = vcg

* gate voltage for the quiescent current, as the bias replica sets it
repeat 12
  op
  let stack = -i(vstack)
  let vgq = vgq + 0.04*ln(33.5e-3/stack)
  alter vgate dc = vgq
end
op
let stack = -i(vstack)*1e3

* mid node with the gate off
alter vgate dc = 0
op
let mid_off = v(xcell.x1.mid) - v(vss)

alter vgate dc = vgq + 0.8
dc vstack 0 2 0.05
let id = -i(vstack)*1e3
let knee = id[12]
let sat = id[40]
let drive = vgq + 0.8

if stack > 32 and stack < 35
  echo "i_knee_ma = $&knee"
  echo "i_sat_ma = $&sat"
end
echo "iq_ma = $&stack"
echo "vg_v = $&vgq"
echo "vg_peak_v = $&drive"
echo "vcg_v = $&vcg"
echo "mid_off_v = $&mid_off"
.endc
.end
