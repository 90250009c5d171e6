* Bias of the filter: constant-gm reference, trim DAC and distribution
.subckt bias trim4 trim3 trim2 trim1 trim0 vbn vbp vcn vcp vbc vbs vcm vdd vss
xref vpref vnref vdd vss cgm_bias
xdac vpref trim4 trim3 trim2 trim1 trim0 itrim vdd vss trim_dac
xdist itrim vnref vbn vbp vcn vcp vbc vbs vcm vdd vss bias_dist
.ends bias
