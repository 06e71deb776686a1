Phase margin of one integrator loop in both clock phases

* amplifier macros
* f2, fn and q are tuned so that both macros read 55 deg at beta_integrate,
* the one with the complex pair at about 3 dB of gain margin.
.param twopi=6.283185307

.subckt amp_two_pole inn out gm1=0.25m a0=1e4 ft=100meg f2=64.5meg
G1 n1 0 inn 0 {gm1}
R1 n1 0 {a0/gm1}
C1 n1 0 {gm1/(twopi*ft)}
E2 m2 0 n1 0 1
R2 m2 n2 1k
C2 n2 0 {1/(twopi*f2*1k)}
Eout out 0 n2 0 1
.ends

.subckt amp_pair inn out gm1=0.25m a0=1e4 ft=100meg f2=97.5meg fn=155meg q=4
G1 n1 0 inn 0 {gm1}
R1 n1 0 {a0/gm1}
C1 n1 0 {gm1/(twopi*ft)}
E2 m2 0 n1 0 1
R2 m2 n2 1k
C2 n2 0 {1/(twopi*f2*1k)}
E3 m3 0 n2 0 1
R3 m3 m4 {sqrt(1/((twopi*fn)**2*1p)/1p)/q}
L3 m4 n3 {1/((twopi*fn)**2*1p)}
C3 n3 0 1p
Eout out 0 n3 0 1
.ends

* integrator networks
.param ca=0.8p cin=0.5p cpar=0.15p
.csparam beta_integrate={ca/(ca+cin+cpar)}
.csparam beta_sample={ca/(ca+cpar)}

* The 1 Tohm resistors give the virtual ground a DC path for the operating
* point. Their zero sits below 1 Hz and does not touch the loop near crossover.
.subckt loop_integrate fb x
CA fb x {ca}
CS x 0 {cin+cpar}
Rdc fb x 1T
.ends

.subckt loop_sample fb x
CA fb x {ca}
CS x 0 {cpar}
Rdc fb x 1T
.ends

* loop-gain probes
X1 x1 o1 amp_two_pole
V1 f1 o1 dc 0 ac 1
Xfb1 f1 x1 loop_integrate

X2 x2 o2 amp_two_pole
V2 f2 o2 dc 0 ac 1
Xfb2 f2 x2 loop_sample

X3 x3 o3 amp_pair
V3 f3 o3 dc 0 ac 1
Xfb3 f3 x3 loop_integrate

X4 x4 o4 amp_pair
V4 f4 o4 dc 0 ac 1
Xfb4 f4 x4 loop_sample

.control
ac dec 500 1k 10g

let t1 = -v(o1)/v(f1)
let t2 = -v(o2)/v(f2)
let t3 = -v(o3)/v(f3)
let t4 = -v(o4)/v(f4)
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
let db4 = db(t4)
let ph1 = cph(t1)*180/pi
let ph2 = cph(t2)*180/pi
let ph3 = cph(t3)*180/pi
let ph4 = cph(t4)*180/pi

* two-pole amplifier
meas ac fc_integrate when db1=0
meas ac phase_integrate find ph1 at=fc_integrate
meas ac fc_sample when db2=0
meas ac phase_sample find ph2 at=fc_sample

* complex non-dominant pair
meas ac fc_pair_integrate when db3=0
meas ac phase_pair_integrate find ph3 at=fc_pair_integrate
meas ac f180_pair_integrate when ph3=-180
meas ac db180_pair_integrate find db3 at=f180_pair_integrate
meas ac fc_pair_sample when db4=0
meas ac phase_pair_sample find ph4 at=fc_pair_sample
meas ac f180_pair_sample when ph4=-180
meas ac db180_pair_sample find db4 at=f180_pair_sample

let pm_integrate_deg = 180 + phase_integrate
let pm_sample_deg = 180 + phase_sample
let pm_pair_integrate_deg = 180 + phase_pair_integrate
let gm_pair_integrate_db = -db180_pair_integrate
let pm_pair_sample_deg = 180 + phase_pair_sample
let gm_pair_sample_db = -db180_pair_sample

echo
echo beta_integrate = $&beta_integrate
echo beta_sample = $&beta_sample
echo pm_integrate_deg = $&pm_integrate_deg
echo pm_sample_deg = $&pm_sample_deg
echo pm_pair_integrate_deg = $&pm_pair_integrate_deg
echo gm_pair_integrate_db = $&gm_pair_integrate_db
echo pm_pair_sample_deg = $&pm_pair_sample_deg
echo gm_pair_sample_db = $&gm_pair_sample_db
.endc

.end
