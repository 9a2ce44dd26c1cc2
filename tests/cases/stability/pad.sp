resistive T pad in the port arrangement of the stability bench

* Z11 = 110 ohm, Z12 = Z21 = 100 ohm, Z22 = 121 ohm, so K = 1.662 at every frequency
Vsrc src 0 dc 0 ac 1
Rsrc src srcr 50
Vport1 srcr pri 0
R1 pri mid 10
R3 mid 0 100
R2 mid outp 20
Rreturn outn 0 1
Iport2 outn i2n dc 0 ac 0
Vport2 i2n outp 0

.control
ac dec 10 10meg 1g
ac lin 1 1.575g 1.575g
alter @Vsrc[acmag] = 0
alter @Iport2[acmag] = 1
ac dec 10 10meg 1g
ac lin 1 1.575g 1.575g

set wr_singlescale
set wr_vecnames

setplot ac3
let v1a = ac1.v(pri)
let i1a = ac1.i(Vport1)
let v2a = ac1.v(outp) - ac1.v(outn)
let i2a = ac1.i(Vport2)
let v1b = ac3.v(pri)
let i1b = ac3.i(Vport1)
let v2b = ac3.v(outp) - ac3.v(outn)
let i2b = ac3.i(Vport2)
wrdata stability.data v1a i1a v2a i2a v1b i1b v2b i2b

setplot ac4
let v1a = ac2.v(pri)
let i1a = ac2.i(Vport1)
let v2a = ac2.v(outp) - ac2.v(outn)
let i2a = ac2.i(Vport2)
let v1b = ac4.v(pri)
let i1b = ac4.i(Vport1)
let v2b = ac4.v(outp) - ac4.v(outn)
let i2b = ac4.i(Vport2)
wrdata stability_f0.data v1a i1a v2a i2a v1b i1b v2b i2b
.endc

.end
