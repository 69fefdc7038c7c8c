CTA1 for the model: leakage, noise and input capacitance in the state after reset

* The model fills in the corner's header and cells, the project root and the
* state after reset that its transient run (cta1.sp) read.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/wake_edges.inc"
.include "@ROOT@/benches/model/cta1_circuit.inc"
* ngspice has no .noise with KLU
.options sparse

* HOLDS
* Inductors of 1 TH tie each floating node of CTA1 to a source at the state
* that the transient run read. They take each node's leakage in the operating
* point and make no noise.
VHNA hna 0 dc @HOLD_NA@
VHNB hnb 0 dc @HOLD_NB@
VHPA hpa 0 dc @HOLD_PA@
VHPB hpb 0 dc @HOLD_PB@
VHCM hcm 0 dc @HOLD_CM@
VHOP hop 0 dc @HOLD_OP@
VHON hon 0 dc @HOLD_ON@
LHNA xdut.gna hna 1T
LHNB xdut.gnb hnb 1T
LHPA xdut.gpa hpa 1T
LHPB xdut.gpb hpb 1T
LHCM xdut.cms hcm 1T
LHOP outp hop 1T
LHON outn hon 1T

* PROBES
* current into each floating node, and a differential current into the input plates
ILNA 0 xdut.gna dc 0 ac 0
ILNB 0 xdut.gnb dc 0 ac 0
ILPA 0 xdut.gpa dc 0 ac 0
ILPB 0 xdut.gpb dc 0 ac 0
ILCM 0 xdut.cms dc 0 ac 0
ICIP 0 inp dc 0 ac 0
ICIN 0 inn dc 0 ac 0

.save v(inp) v(inn) v(outp) v(outn) i(vdda) i(vhna) i(vhnb) i(vhpa) i(vhpb) i(vhcm)
.save onoise_spectrum onoise_total inoise_spectrum inoise_total

.control
set num_threads=1

* LEAKAGE
* ngspice puts gmin across every junction, 1 pA a volt by default. 1e-15 S
* still adds about half the kit's own leakage at tt; below it the bias may
* settle in its zero-current state, which the supply current shows.
option gmin=1e-15
op
let idd_op = -1e6*i(vdda)
echo "op_supply_ua = $&idd_op"
let leak_na = abs(i(vhna))
let leak_nb = abs(i(vhnb))
let leak_pa = abs(i(vhpa))
let leak_pb = abs(i(vhpb))
let leak_cm = abs(i(vhcm))
echo "leak_na_a = $&leak_na"
echo "leak_nb_a = $&leak_nb"
echo "leak_pa_a = $&leak_pa"
echo "leak_pb_a = $&leak_pb"
echo "leak_cm_a = $&leak_cm"

* NOISE OF THE CLOSED LOOP, HELD STAGE ON ITS INPUT
noise v(outp,outn) vsweep dec 20 1 100meg
setplot previous
wrdata cta1_noise.txt onoise_spectrum

* FLOATING NODES TO THE OUTPUT
alter vsweep acmag = 0
foreach node na nb pa pb cm
  alter il$node acmag = 1
  ac dec 20 1 1k
  let zout = mag(v(outp)-v(outn))
  wrdata cta1_leak_{$node}.txt zout
  alter il$node acmag = 0
end

* INPUT-PLATE CAPACITANCE, HOLD OPEN
alter vhold dc = 0
alter icip acmag = 1
alter icin acmag = 1
alter icin acphase = 180
ac lin 1 1k 1k
let cin = 2/(2*pi*1e3*mag(v(inp)-v(inn)))
let cin_ff = 1e15*real(cin)
echo "cin_ff = $&cin_ff"
.endc
.end
