set num_threads=1
set ngbehavior=hsa
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
