* Bias of the filter: constant-gm reference, trim DAC and distribution
.subckt bias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss
xref vpref vnref pd pdb vdd vss cgm_bias
xdac vpref vnref trim4 trim3 trim2 trim1 trim0 pd pdb itrim vdd vss trim_dac
xdist itrim vnref pd pdb vbn vbp vcn vcp vbc vbs vcm vdd vss bias_dist
.ends bias
