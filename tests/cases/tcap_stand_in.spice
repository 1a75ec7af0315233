* stand-in timing capacitor cell for the tcap_c bench's measure: an ideal capacitor of value cval
* behind a 1 kohm charge switch from ic_add, and a 1 mS reset to VSS while EN is low
.subckt ilorel_tcap VDD VSS EN pb nb ic_add id_add up dn vcap
rsw ic_add vcap 1k
cmain vcap VSS {cval}
breset vcap VSS i = v(vcap, VSS) * (v(EN, VSS) < 0.6 ? 1e-3 : 0)
rleak vcap VSS {rleak}
.ends
