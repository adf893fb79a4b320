* two_stage bias current in uA; positive flows into pin ibias, negative out of it
.param ibias_ua=10
