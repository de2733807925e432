"""devtank: a 2.4 GHz LC VCO on SKY130."""
