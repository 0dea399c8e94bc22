"""Sign-off flows for our udon_sc_hd cells."""
