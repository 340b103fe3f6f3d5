crossrect model parameters of the bridge: switch segments, lower pair, body diodes and pin admittance
* Body of a deck that tools/model_bench.py completes with the models and cells.

* rail, pins and segment controls, all set from the control block
vrail vr 0 3
vpin_p vinp 0 3.02 ac 1
vpin_n vinn 0 -0.02
vact act_ok 0 3
vactb act_okb 0 0
vlead_a lead_a 0 0
vmain_a main_a 0 3
vlead_b lead_b 0 3
vmain_b main_b 0 3

xbridge vinp vinn vr 0 act_ok act_okb lead_a main_a lead_b main_b bridge

.control
* loop values live in the const plot, because every op starts a plot of its own
setplot const
let drop = 0.02
let gates = vector(5)
let gates[0] = 2.0
let gates[1] = 2.5
let gates[2] = 3.0
let gates[3] = 3.5
let gates[4] = 4.5
let k = 0
let rail = 0
let vsg = 0
let vgs = 0
let x = 0

* segment and lower-pair currents at a small drop
* The PMOS source is the pin, so its VSG is the rail plus the drop. The NMOS source is
* VINN, below ground, so its VGS is the rail plus twice the drop.
while k < 5
  let const.rail = gates[k]
  alter vrail dc = rail
  alter vact dc = rail
  alter vpin_p dc = rail + drop
  alter vpin_n dc = -drop
  alter vlead_a dc = 0
  alter vmain_a dc = rail
  alter vlead_b dc = rail
  alter vmain_b dc = rail
  op
  let const.vsg = rail + drop
  let const.vgs = rail + 2*drop
  let il = -i(vpin_p)
  let inm = i(vpin_n)
  echo "bridge_segment lead $&vsg $&drop $&il"
  echo "bridge_segment lower $&vgs $&drop $&inm"
  alter vmain_a dc = 0
  op
  let ib = -i(vpin_p)
  echo "bridge_segment both $&vsg $&drop $&ib"
  let const.k = k + 1
end

* body diodes, every gate off
* The upper diode is the pin over the rail with both segments off. The lower one is a
* pin below ground with both pins equal, so neither NMOS channel has any VGS.
alter vrail dc = 3
alter vact dc = 3
alter vlead_a dc = 3
alter vmain_a dc = 3
alter vlead_b dc = 3
alter vmain_b dc = 3
let const.x = 0.3
while x < 1.41
  alter vpin_p dc = 3 + x
  alter vpin_n dc = 0
  op
  let iu = -i(vpin_p)
  echo "bridge_diode upper $&x $&iu"
  alter vpin_p dc = -x
  alter vpin_n dc = -x
  op
  let idn = i(vpin_n)
  echo "bridge_diode lower $&x $&idn"
  let const.x = x + 0.05
end

* pin admittance in the open phase, VINP half way up and VINN held at ground
alter vpin_p dc = 1.5
alter vpin_n dc = 0
ac lin 1 1meg 1meg
let yr = -real(i(vpin_p))
let yi = -imag(i(vpin_p))
echo "bridge_admittance 1e6 $&yr $&yi"
ac lin 1 30meg 30meg
let yr = -real(i(vpin_p))
let yi = -imag(i(vpin_p))
echo "bridge_admittance 3e7 $&yr $&yi"
.endc
.end
