// Kit files the unit tests read
#pragma once

#include <cstdlib>
#include <string>

// The kit's Magic tech file under $PDK_ROOT, /opt/pdk when it is unset
inline std::string kit_tech() {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.tech/magic/sky130A.tech";
}

// The hd library's technology LEF under $PDK_ROOT, /opt/pdk when it is unset
inline std::string kit_lef() {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}
