* A load with no outputs, standing in for an extracted end cap

.param load_capacitance=5f

.subckt relay_case_load A VDD VSS
Rwire A gate 100
Cload gate VSS {load_capacitance}
.ends relay_case_load
