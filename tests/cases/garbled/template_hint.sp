* ==============================================================================
* template_hint.sp   a fill cell with a finger count for a device it lacks
* ==============================================================================

.subckt bad VGND VNB VPB VPWR
*.template fill
*.hint fingers XP1 2
.ends
