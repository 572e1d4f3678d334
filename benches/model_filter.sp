* gerfalcon-lo loop filter impedance for the model

* test current into vctrl, and a leak so that the node has a DC path
iin 0 vctrl dc 0 ac 1
rleak vctrl 0 1e12
xlpf vctrl 0 zero lo_lpf

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 100meg
let z_re = real(v(vctrl))
let z_im = imag(v(vctrl))
wrdata filter_z.txt z_re z_im
.endc

.end
