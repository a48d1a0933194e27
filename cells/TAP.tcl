cell TAP tap sites 2
