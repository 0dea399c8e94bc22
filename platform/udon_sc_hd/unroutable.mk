# Cells kept out of the flow because the detailed router does not finish around them (read by config.mk and
# block/realblock_views.py); a cell the router cannot finish around is a defect of its layout, to mend there.
# None now: o21ai_1 and xnor2_1 were here (gcd_step: 14 violations after 45 min with them, each had a pin with
# one pin-access point) until they were relaid with two or more per pin (cells/generator.py MIN_ACCESS).
UDON_UNROUTABLE =
