name = "no_wire"
description = "a case without wires"
