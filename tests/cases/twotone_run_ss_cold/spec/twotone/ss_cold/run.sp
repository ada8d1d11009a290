* twotone: two equal tones
.options reltol=1e-5
.control
tran 5p 1.25u 1u 2.5p
.endc
.end
