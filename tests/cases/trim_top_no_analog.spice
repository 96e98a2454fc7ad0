* Analog top of bench trim without bias_analog
.include bias_replica.spice

.subckt bias_top VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD
xanalog VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD GATE VSS bias_analog
.ends bias_top
