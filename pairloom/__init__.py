"""pairloom: SPICE, GDS and LEF of analog cells on IHP SG13G2 from one description."""
