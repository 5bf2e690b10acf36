Wake bench without an operating point under KLU
===============================================

**Seen.** The first wake deck held every bitline on VDD_HI through a 0 V source. With the
project's solver options (KLU, gear) the operating point of the extracted core failed at ss:
gmin and source stepping both failed on a singular matrix (xcore.xfoot_r1_hisel), the
transient operating point then failed too, and the run printed no figure. The same deck
converged with the default sparse solver in ten seconds.

**Cause.** The 32 sources in series with the VDD_HI source give KLU pivots that it does not
handle. The access deck, where the precharge devices hold the bitlines, never had them.

**Fix.** Each bitline is held by its own source at the VDD_HI level, to ground. The operating
point then converges under KLU without gmin stepping.
