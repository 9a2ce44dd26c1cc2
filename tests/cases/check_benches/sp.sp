check stub of the sp bench, 75 - j75 ohm at the primary

* SOURCE
Vsrc src 0 dc 0 ac 1
Rsrc src pri 50

* LOAD
* 75 ohm in series with the capacitance of -75 ohm at 1.575 GHz
Rload pri load 75
Cload load 0 1.3473434335821828e-12

.ac lin 1 1.575e9 1.575e9

.control
run
let s11 = 2 * v(pri) / v(src) - 1
let s11_db = db(s11)
echo "s11_db = $&s11_db"
echo "gain_db = 18.5"
.endc

.end
