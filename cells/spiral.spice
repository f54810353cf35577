.subckt spiral A B l=1n
* Ideal L and R, because the coils stay off the drawn core and are modelled by their Q of 10 at 2.4 GHz.
* The loss takes the top metal's 3900 ppm/K, so Q follows the corner's temperature.
LCOIL A LOSS {l}
RLOSS LOSS B {6.283185307*2.4e9*l/10} tc1=3.9e-3
.ends
