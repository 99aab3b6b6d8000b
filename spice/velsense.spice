* velsense

.include velsense_core.spice
.include ../build/xschem/velsense_network.spice

.subckt velsense VDD VSS INP INN VREF IBIAS EN OUT RUN
xcore VDD VSS IBIAS EN VP VN OUT ENA ENB RUN RUNB velsense_core
xnetwork VDD VSS INP INN VREF VP VN OUT ENA ENB RUN RUNB velsense_network
.ends velsense
