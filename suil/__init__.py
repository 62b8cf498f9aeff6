# SUIL measurement package
