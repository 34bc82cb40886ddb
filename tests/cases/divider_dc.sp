Current into 1 kohm, swept from 0 to 20 uA
Iin 0 a dc 0
R1 a 0 1k
.control
dc iin 0 20u 1u
write divider_dc.raw v(a)
.endc
.end
