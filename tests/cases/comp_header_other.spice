* A header whose capacitor corner is in the sizer's changed model files, by a relative path
.lib models_other/cornerCAP.lib cap_bcs
.temp 27
