* Trim pins at a static code, 32 unless the run sets code
* tie each pin to VDD or VSS through 1 kOhm, the other side through 1 TOhm
.param code=32
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
rtrim0_high trim0 vdd {1k + 1e12*(1 - bit0)}
rtrim0_low trim0 0 {1k + 1e12*bit0}
rtrim1_high trim1 vdd {1k + 1e12*(1 - bit1)}
rtrim1_low trim1 0 {1k + 1e12*bit1}
rtrim2_high trim2 vdd {1k + 1e12*(1 - bit2)}
rtrim2_low trim2 0 {1k + 1e12*bit2}
rtrim3_high trim3 vdd {1k + 1e12*(1 - bit3)}
rtrim3_low trim3 0 {1k + 1e12*bit3}
rtrim4_high trim4 vdd {1k + 1e12*(1 - bit4)}
rtrim4_low trim4 0 {1k + 1e12*bit4}
rtrim5_high trim5 vdd {1k + 1e12*(1 - bit5)}
rtrim5_low trim5 0 {1k + 1e12*bit5}
