# BOORA measurements
