* Kit library of broken sections for the corner and characterisation tests
* The typical section includes a model file that points at a missing file
.lib tt
.param corner_factor=1
.include continuous/models_fet.spice
.endl tt

* The slow section includes a file that is missing itself
.lib ss
.param corner_factor=1
.include continuous/absent.spice
.endl ss
