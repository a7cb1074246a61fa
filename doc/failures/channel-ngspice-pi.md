# ngspice .param has no pi

The first generated ladder stopped ngspice with "Undefined parameter [pi]" because numparam expressions have no pi constant. The generator now writes `.param bp_pi` and uses it in every branch formula.
