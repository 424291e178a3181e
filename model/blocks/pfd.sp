* Behavioural stand-in for the phase-frequency detector: two XSPICE flip-flops reset together.
.subckt pfd ref div en up upb dn dnb refloss vdd vss
* The enable synchroniser and the lost-reference guard of the transistor PFD are left out, and refloss stays low.
* The model's runs never stop the reference, and each first counts the reference edge that the transistor PFD
* counts first after its release.

* INPUTS
ain [ref div en] [refd divd end] pfd_in
.model pfd_in adc_bridge in_low={vdd/2 - 0.01} in_high={vdd/2 + 0.01} rise_delay=1p fall_delay=1p
aone one pfd_high
.model pfd_high d_pullup

* FLIP-FLOPS
aup one refd null reset upd upbd pfd_dff
adn one divd null reset dnd dnbd pfd_dff

* RESET PATH, 200 ps from the later edge to both outputs falling
aboth [upd dnd] both pfd_reset_and
aoff end off pfd_inv
areset [both off] reset pfd_or

* OUTPUTS
aout [upd upbd dnd dnbd] [up upb dn dnb] pfd_out
azero lossd pfd_low
aloss [lossd] [refloss] pfd_out
.model pfd_low d_pulldown
.model pfd_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.model pfd_dff d_dff clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
.model pfd_reset_and d_and rise_delay=160p fall_delay=10p
.model pfd_inv d_inverter rise_delay=10p fall_delay=10p
.model pfd_or d_or rise_delay=10p fall_delay=10p
.ends
