* velsense

.include velsense_core.spice
.include ../build/xschem/velsense_network.spice
.include ../build/xschem/velsense_runbuf.spice

.subckt velsense VDD VSS INP INN VREF IBIAS EN OUT RUN
xcore VDD VSS IBIAS EN VP VN OUT ENA ENB RUNA RUNB velsense_core
xnetwork VDD VSS INP INN VREF VP VN OUT ENA ENB RUNA RUNB velsense_network
* buffer RUN so the pin load stays off the network's switch gates
xrunbuf VDD VSS RUNB RUN velsense_runbuf
.ends velsense
