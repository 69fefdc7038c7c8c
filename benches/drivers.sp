alcove_drivers edges, active current and power-down leakage

.param tc = 625n
.param t0 = 5u
.param tedge = 2n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* PHASE SOURCES
* Two frames of the sequencer pattern from t0, then every input low.
* Each source has 2 ns edges and 1 kOhm of output resistance, like a
* bridge output driving a short wire.
Vsa  sa_s  0 pulse(0 {vddd} {t0+0.5*tc}  {tedge} {tedge} {7*tc} 10u 2)
Vpa  pa_s  0 pulse(0 {vddd} {t0+8*tc}  {tedge} {tedge} {1*tc} 10u 2)
Vha  ha_s  0 pulse(0 {vddd} {t0+10*tc} {tedge} {tedge} {5*tc} 10u 2)
Vsb  sb_s  0 pulse(0 {vddd} {t0+8.5*tc}  {tedge} {tedge} {7*tc} 10u 2)
Vpb  pb_s  0 pulse(0 {vddd} {t0+0*tc}  {tedge} {tedge} {1*tc} 10u 2)
Vhb  hb_s  0 pulse(0 {vddd} {t0+2*tc}  {tedge} {tedge} {5*tc} 10u 2)
Vds  ds_s  0 pulse(0 {vddd} {t0+3*tc}  {tedge} {tedge} {2*tc} 5u 4)
Vdp  dp_s  0 pulse(0 {vddd} {t0+6*tc}  {tedge} {tedge} {1*tc} 5u 4)
Vdr  dr_s  0 pulse(0 {vddd} {t0+1*tc}  {tedge} {tedge} {1*tc} 5u 4)
Vva  va_s  0 pulse(0 {vddd} {t0+15.5*tc} {tedge} {tedge} {0.5*tc} 10u 2)
Vvb  vb_s  0 pulse(0 {vddd} {t0+7.5*tc} {tedge} {tedge} {0.5*tc} 10u 2)
Vrst rst_s 0 pulse(0 {vddd} 2u {tedge} {tedge} 2u 50u 1)
Ven  en_s  0 pulse(0 {vddd} 1u {tedge} {tedge} 24u 50u 1)
Rsa  sa_s  sa_i  1k
Rpa  pa_s  pa_i  1k
Rha  ha_s  ha_i  1k
Rsb  sb_s  sb_i  1k
Rpb  pb_s  pb_i  1k
Rhb  hb_s  hb_i  1k
Rds  ds_s  ds_i  1k
Rdp  dp_s  dp_i  1k
Rdr  dr_s  dr_i  1k
Rva  va_s  va_i  1k
Rvb  vb_s  vb_i  1k
Rrst rst_s rst_i 1k
Ren  en_s  en_i  1k

* DEVICE UNDER TEST
Xdrv vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i rst_i en_i
+ sa sa_b pa pa_b ha ha_b sb sb_b pb pb_b hb hb_b ds ds_b dp dp_b dr dr_b rst rst_b en_a en_a_b
+ va_i vb_i va va_b vb vb_b alcove_drivers

* LOADS
* Switch gates of the next stage plus wire, as budgeted for each net.
Csa  sa  0 200f
Cha  ha  0 200f
Csb  sb  0 200f
Chb  hb  0 200f
Cpa  pa  0 100f
Cpb  pb  0 100f
Cdp  dp  0 150f
Cds  ds  0 30f
Cdr  dr  0 30f
Crst rst 0 50f
Cen  en_a 0 50f
Csab sa_b 0 30f
Chab ha_b 0 30f
Csbb sb_b 0 30f
Chbb hb_b 0 30f
Cpab pa_b 0 30f
Cpbb pb_b 0 30f
Cdpb dp_b 0 30f
Cdsb ds_b 0 30f
Cdrb dr_b 0 30f
Crstb rst_b 0 50f
Cenb en_a_b 0 50f
Cva  va  0 20f
Cvb  vb  0 20f
Cvab va_b 0 30f
Cvbb vb_b 0 30f

.save v(sa) v(sa_b) v(pa) v(pa_b) v(ha) v(ha_b) v(sb) v(sb_b) v(pb) v(pb_b)
+ v(hb) v(hb_b) v(ds) v(ds_b) v(dp) v(dp_b) v(dr) v(dr_b) v(rst) v(rst_b) v(en_a) v(en_a_b)
+ v(va) v(va_b) v(vb) v(vb_b) v(vdda) i(Vdda)

.control
tran 2n 40u
let vlo = 0.1*v(vdda)[0]
let vhi = 0.9*v(vdda)[0]

* WORST EDGE
let rise_max = 0
let fall_max = 0
let edge_min = 1
foreach node sa sa_b pa pa_b ha ha_b sb sb_b pb pb_b hb hb_b ds ds_b dp dp_b dr dr_b rst rst_b en_a en_a_b va va_b vb vb_b
  meas tran edge trig v($node) val=$&vlo rise=1 targ v($node) val=$&vhi rise=1
  if edge > rise_max
    let rise_max = edge
  end
  if edge < edge_min
    let edge_min = edge
  end
  meas tran edge trig v($node) val=$&vhi fall=1 targ v($node) val=$&vlo fall=1
  if edge > fall_max
    let fall_max = edge
  end
  if edge < edge_min
    let edge_min = edge
  end
end

* SUPPLY CURRENT
* Active over the second frame, leakage over 10 us once every input is low.
meas tran iactive avg i(Vdda) from=15u to=25u
meas tran ileak avg i(Vdda) from=30u to=40u
let rise_ns = rise_max*1e9
let fall_ns = fall_max*1e9
let edge_ns = edge_min*1e9
let iactive_ua = -iactive*1e6
let ileak_na = -ileak*1e9
echo "rise_ns_max = $&rise_ns"
echo "fall_ns_max = $&fall_ns"
echo "edge_ns_min = $&edge_ns"
echo "iactive_ua = $&iactive_ua"
echo "ileak_na = $&ileak_na"
.endc
.end
