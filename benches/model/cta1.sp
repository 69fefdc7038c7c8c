CTA1 for the model: wake-up, reset and transfer sweep

* The model fills in the corner's header and cells, and the project root.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/wake_edges.inc"
.include "@ROOT@/benches/model/cta1_circuit.inc"

* SOLVER
* KLU and no inductors. With Sparse 1.3 and the 1 TH holds in the same deck the
* first steps stopped ("timestep too small") under the planted CTA1 fault at
* ss_cold once the downconverter's series NMOS became low-Vt. The holds and the
* noise run, which needs Sparse, are in cta1_hold.sp. Here CTA1's floating nodes
* start from 0 V in the operating point through .ic, as the holds set them, and
* the first step takes the PWLs' power-down state.
.options klu
.ic v(xdut.gna)=0 v(xdut.gnb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.cms)=0 v(outp)=0 v(outn)=0

.save v(inp) v(inn) v(outp) v(outn) i(vdda) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.cms)

.control
set num_threads=1

* WAKE, RESET AND SWEEP
* A 1 ns first step: with 10 ns the run stopped at its first steps or at the reset
* release at tt and ss_cold once Cf was halved in a copy of CTA1.
tran 1n $&t_stop 0 50n
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata cta1_sweep.txt vid vod
meas tran ocm find voc at=$&t_read
meas tran idd avg i(vdda) from=$&t_window to=$&t_read
let idd_ua = -1e6*idd
echo "sweep_start_s = $&t_read"
echo "ocm_v = $&ocm"
echo "cta1_supply_ua = $&idd_ua"

* STATE AFTER RESET, FOR THE HOLD RUN
meas tran hold_na_v find v(xdut.gna) at=$&t_read
meas tran hold_nb_v find v(xdut.gnb) at=$&t_read
meas tran hold_pa_v find v(xdut.gpa) at=$&t_read
meas tran hold_pb_v find v(xdut.gpb) at=$&t_read
meas tran hold_cm_v find v(xdut.cms) at=$&t_read
meas tran hold_op_v find v(outp) at=$&t_read
meas tran hold_on_v find v(outn) at=$&t_read
print hold_na_v hold_nb_v hold_pa_v hold_pb_v hold_cm_v hold_op_v hold_on_v
.endc
.end
