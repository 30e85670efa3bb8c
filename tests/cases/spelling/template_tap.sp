* ==============================================================================
* template_tap.sp   a tap cell whose template is named in capitals
* ==============================================================================

.subckt template_tap VGND VPWR
*.template TAP
.ends
