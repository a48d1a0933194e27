cell INVX1 inverter drive 1
