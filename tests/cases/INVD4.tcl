cell INVD4 inverter drive 4
