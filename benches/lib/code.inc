* static code, CMOS levels through 1 kohm
* the code is set before each analysis starts, so no code edge falls inside a run
.param code=64
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}
.param bit7={floor(code/128)-2*floor(code/256)}

vb0 code0 0 {vdd*bit0}
vb1 code1 0 {vdd*bit1}
vb2 code2 0 {vdd*bit2}
vb3 code3 0 {vdd*bit3}
vb4 code4 0 {vdd*bit4}
vb5 code5 0 {vdd*bit5}
vb6 code6 0 {vdd*bit6}
vb7 code7 0 {vdd*bit7}
rb0 code0 b0 1k
rb1 code1 b1 1k
rb2 code2 b2 1k
rb3 code3 b3 1k
rb4 code4 b4 1k
rb5 code5 b5 1k
rb6 code6 b6 1k
rb7 code7 b7 1k

