# A mirror listed before the source it mirrors.
source mir {device nfet_01v8 kind mirror of ref ratio 2 vds {0.3 1.5}}
source ref {device nfet_01v8 current 1u vds {0.3 1.5}}
