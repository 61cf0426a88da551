* Test netlist of tests/test_lane_soa.py (written for the test): the top, two stages in a chain.
.subckt top a b y z vbt vcc vss
xs1 a b m n vbt vcc vss stage
xs2 m n y z vbt vcc vss stage
.ends top
