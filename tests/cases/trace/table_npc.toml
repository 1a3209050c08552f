grid = 0.005

[klayout]

[klayout_full]

[magic]

[model]

[row]
npc_enclosure = 0.1
