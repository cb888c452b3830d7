* a PMOS diode and its copy at a larger VSD, for the model's current reading
XMD G G VDD VDD {MD}
XMC D G VDD VDD {MC}
