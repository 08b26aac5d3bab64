.subckt suture_capacitor_10f A VGND VPWR
Cpin a vgnd 10f
.ends
