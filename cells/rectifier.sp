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

* stage hold capacitors
* 10 x 10 um, 150 fF: about 30 mV of ripple at 4.4 fC a cycle (4 uA)
XH1 S1 VSS cap_cmim w=10u l=10u
XH2 S2 VSS cap_cmim w=10u l=10u
XH3 S3 VSS cap_cmim w=10u l=10u
XH4 S4 VSS cap_cmim w=10u l=10u
XH5 S5 VSS cap_cmim w=10u l=10u

* RF bus runs, estimated
XWP RFP VSS cparasitic c=6f
XWN RFN VSS cparasitic c=6f
.ends rectifier
