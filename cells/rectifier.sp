* rectifier: six cpr_stage in series on shared RF buses
* Six stages keep each stage under 0.2 V with RF off, which holds the RF-off leakage
* at ff_hot under half its limit (stage sweep, doc/stage_sweep.csv).
.subckt rectifier RFP RFN VSTORE VSS
XS1 VSS S1 RFP RFN VSS cpr_stage
XS2 S1 S2 RFP RFN VSS cpr_stage
XS3 S2 S3 RFP RFN VSS cpr_stage
XS4 S3 S4 RFP RFN VSS cpr_stage
XS5 S4 S5 RFP RFN VSS cpr_stage
XS6 S5 VSTORE RFP RFN VSS cpr_stage

* stage hold capacitors, top plate on VSS
* The VSS spine joins the top plates; the bottom plate's substrate capacitance then sits
* on the stage output, in parallel with the capacitor.
* 10 x 10 um, 150 fF: about 30 mV of ripple at 4.4 fC a cycle (4 uA)
XH1 VSS S1 cap_cmim w=10u l=10u
XH2 VSS S2 cap_cmim w=10u l=10u
XH3 VSS S3 cap_cmim w=10u l=10u
XH4 VSS S4 cap_cmim w=10u l=10u
XH5 VSS S5 cap_cmim w=10u l=10u
.ends rectifier
