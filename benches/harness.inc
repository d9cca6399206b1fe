* TRIM PINS
* The pins follow VDD, so a supply ramp carries them too.
etrim2 trim2 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}

* COIL, MACRO AND MIXER PORT
xcoil rfin 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 plait_lna
xport rfout vdd 0 mixer_port
