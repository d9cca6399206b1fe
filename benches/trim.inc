* TRIM PINS
* The pins follow VDD, so a supply ramp carries them too.
etrim2 trim2 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}

* MODE PINS
* EN and GAIN follow VDD too, high in every row of the specification. A low-gain deck sets gain_level to 0 with alterparam.
.param gain_level=1
een en 0 vdd 0 1
egain gain 0 vdd 0 {gain_level}
