from turlix.loops import Design, Junction, Loop, SupplyPlan

NETS = (
    "VDD", "VSS", "IX", "IY", "IU", "IZ",
    "A", "B", "C",
    "K", "Y", "U",
    "KC", "YC", "ZC", "UC",
)


def design(units: int = 16) -> Design:
    # collectors are the source nodes of the nmos cascodes, K, Y and U their drains
    junctions = (
        Junction("Q1", "KC", "A", "VSS", units, "Ix, pmos mirror into K"),
        Junction("Q2", "YC", "B", "A", units, "Iy, pmos mirror into Y"),
        Junction("Q3", "ZC", "B", "C", units, "Iz, read by the output pmos mirror"),
        Junction("Q4", "UC", "C", "VSS", units, "Iu, pmos mirror into U"),
    )
    loop = Loop("muldiv", clockwise=("Q1", "Q2"), counter_clockwise=("Q3", "Q4"))
    supply = SupplyPlan("VDD", "VSS", inputs=("IX", "IY", "IU"), outputs=("IZ",))
    return Design("muldiv", NETS, junctions, (loop,), supply).validate()
