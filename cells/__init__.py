"""udon_sc_hd cell generators (drawn from rules; no kit cell copied)."""
