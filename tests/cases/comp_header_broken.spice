* A header whose capacitor corner is in model files without CJSW
.lib models_broken_card/cornerCAP.lib cap_typ
.temp 27
