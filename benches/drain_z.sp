drain impedance and output network loss
.include cells/power_cell.spice
.include cells/pa_core_wires.spice
.include cells/out_match.spice
.include benches/package.spice

* package and supplies
Vdd supply 0 {vdd}
Lvdd supply vdd {lsupply}
Lground vss 0 {lground}

* quiescent cell, the cascode gate from a diode-connected hv finger over 0.9 V
Vgate gate array_vss 0.65
Vcascode cg array_vss 1.6
XMreplica replica replica reference 0 sg13_hv_nmos w=5u l=0.45u ng=1
Vreference reference 0 0.9
Ireplica 0 replica 1.1u
Xcell gate cell_d cg array_vss power_cell
Vcell array_drn cell_d 0

* drain and ground buses of the drawn core
Varray array_drn wire_d 0
Xwires wire_d drn array_vss vss pa_core_wires

* output network as in the amplifier
Vnetwork drn net_d 0
Xout net_d rfout vdd vss out_match
Cpad_out rfout vss {cpad}
Lbond_out rfout load {lbond}
Rload load 0 50

Idrive array_vss array_drn dc 0 ac 1

.control
set num_threads=1
let vgq = 0.65
let vcg = 1.6
let stack = 0
op
let vcg = v(replica)
alter vcascode dc = vcg
repeat 12
  op
  let stack = -i(vdd)
  let vgq = vgq + 0.04*ln(33.5e-3/stack)
  alter vgate dc = vgq
end
op
let stack = -i(vdd)

ac lin 3 5.8e9 11.6e9
let w = 2*pi*frequency
let varray = v(array_drn) - v(array_vss)
let cdrain = imag(i(vcell)/varray)/w
let pload = 0.5*mag(v(load))^2/50

* at DRN as out_match presents it, with the cell's capacitance
let vdrn = v(drn) - v(vss)
let z = 1/(i(vnetwork)/vdrn + j(w*cdrain))
let pin = 0.5*real(vdrn*conj(i(vnetwork)))
let loss = 10*log10(pin/pload)
let zre = real(z[0])
let zim = imag(z[0])
let z2 = mag(z[2])
let lossf0 = loss[0]

* at the array's drains, behind the buses
let za = 1/(i(varray)/varray + j(w*cdrain))
let pina = 0.5*real(varray*conj(i(varray)))
let lossa = 10*log10(pina/pload)
let zare = real(za[0])
let zaim = imag(za[0])
let za2 = mag(za[2])
let za2re = real(za[2])
let lossaf0 = lossa[0]
let lossa2 = lossa[2]
let cd = real(cdrain[0])*1e12
let iq = stack*1e3

if iq > 32 and iq < 35
  echo "z_drn_f0_re_ohm = $&zre"
  echo "z_drn_f0_im_ohm = $&zim"
  echo "z_drn_2f0_ohm = $&z2"
  echo "out_loss_db = $&lossf0"
  echo "z_array_f0_re_ohm = $&zare"
  echo "z_array_f0_im_ohm = $&zaim"
  echo "z_array_2f0_ohm = $&za2"
  echo "z_array_2f0_re_ohm = $&za2re"
  echo "array_loss_db = $&lossaf0"
  echo "array_loss_2f0_db = $&lossa2"
  echo "c_drain_pf = $&cd"
end
echo "iq_ma = $&iq"
.endc
.end
