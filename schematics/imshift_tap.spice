* imshift_tap: tap and fill slice, ties only

.subckt imshift_tap VDD VDDH VSS
.ends
