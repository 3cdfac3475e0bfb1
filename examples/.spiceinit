* ---------------------------------------------------------------------------
* .spiceinit   ngspice set-up for the Auclane examples
* ---------------------------------------------------------------------------
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10

* ---- kit's OSDI models ----------------------------------------------------
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'

* ---- kit's model folder for the .lib lines --------------------------------
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )
