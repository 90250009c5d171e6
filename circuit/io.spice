* Input divider and output followers
.subckt io inp inn y1 y2 vcm nl2p nl2n outp outn vbs pd vdd vss
xin inp inn y1 y2 vcm vss input_net
xbp nl2p outp vbs pd vdd vss sf_buffer
xbn nl2n outn vbs pd vdd vss sf_buffer
.ends io
