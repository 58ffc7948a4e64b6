* ==================================================================================================================
* tdc.spice: the clock-gated 8-stage TDC, one level above its leaf cells (xschem/tdc_align, tdc_stage, tdc_saff)
* ==================================================================================================================
* START runs along 8 differential stages; at the CKG rise each SAFF k samples stage k, and Q[7:0] holds the
* thermometer code (n = number of ones, n = 4 at the middle of the window) until the next CKG. Nothing toggles
* between START/CKG events (clock-gated by snap). Each Q drives a kit std-cell input in the logic.
* Ports: START CKG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
.subckt tdc START CKG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
* ---- edge aligner: START -> complementary SP/SN, CKG -> SAFF clock CKI
xal START CKG SP SN CKI VDD VSS tdc_align
* ---- the line: stage k takes (Y_{k-1}, YB_{k-1}) and gives (Y_k, YB_k); every stage has the same polarity
xs0 SP  SN  Y0 YB0 VDD VSS tdc_stage
xs1 Y0  YB0 Y1 YB1 VDD VSS tdc_stage
xs2 Y1  YB1 Y2 YB2 VDD VSS tdc_stage
xs3 Y2  YB2 Y3 YB3 VDD VSS tdc_stage
xs4 Y3  YB3 Y4 YB4 VDD VSS tdc_stage
xs5 Y4  YB4 Y5 YB5 VDD VSS tdc_stage
xs6 Y5  YB5 Y6 YB6 VDD VSS tdc_stage
xs7 Y6  YB6 Y7 YB7 VDD VSS tdc_stage
* ---- dummy stage: gives stage 7 the same load as the others (its outputs go nowhere)
xsd Y7  YB7 YD YBD VDD VSS tdc_stage
* ---- samplers: Q_k = 1 when START had passed stage k at the CKG rise
xf0 Y0 YB0 CKI Q0 QB0 VDD VSS tdc_saff
xf1 Y1 YB1 CKI Q1 QB1 VDD VSS tdc_saff
xf2 Y2 YB2 CKI Q2 QB2 VDD VSS tdc_saff
xf3 Y3 YB3 CKI Q3 QB3 VDD VSS tdc_saff
xf4 Y4 YB4 CKI Q4 QB4 VDD VSS tdc_saff
xf5 Y5 YB5 CKI Q5 QB5 VDD VSS tdc_saff
xf6 Y6 YB6 CKI Q6 QB6 VDD VSS tdc_saff
xf7 Y7 YB7 CKI Q7 QB7 VDD VSS tdc_saff
.ends tdc
