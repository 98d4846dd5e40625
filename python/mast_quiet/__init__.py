"""mast-quiet: measurements and model of the series-feedback LDO."""
