* Static trim code: the six CODE lines of trim_code, as the controller holds them after READY
vcode5 code5 0 {vdd*(floor(trim_code/32) - 2*floor(trim_code/64))}
vcode4 code4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vcode3 code3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vcode2 code2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vcode1 code1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vcode0 code0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
