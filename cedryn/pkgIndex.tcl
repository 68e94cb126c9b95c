package ifneeded cedryn 1.0 "
    [list source [file join $dir spice.tcl]]
    [list source [file join $dir fit.tcl]]
    [list source [file join $dir devices.tcl]]
    [list source [file join $dir tempco.tcl]]
    [list package provide cedryn 1.0]
"

# model.tcl is sourced only by the commands that use it
package ifneeded cedryn::model 1.0 "
    [list package require cedryn 1.0]
    [list source [file join $dir model.tcl]]
    [list package provide cedryn::model 1.0]
"

package ifneeded cedryn::ring 1.0 "
    [list package require cedryn 1.0]
    [list source [file join $dir ring.tcl]]
    [list package provide cedryn::ring 1.0]
"

package ifneeded cedryn::resetmap 1.0 "
    [list package require cedryn::ring 1.0]
    [list source [file join $dir resetmap.tcl]]
    [list package provide cedryn::resetmap 1.0]
"

package ifneeded cedryn::area 1.0 "
    [list package require cedryn 1.0]
    [list source [file join $dir area.tcl]]
    [list package provide cedryn::area 1.0]
"

package ifneeded cedryn::rows 1.0 "
    [list package require cedryn::model 1.0]
    [list package require cedryn::ring 1.0]
    [list package require cedryn::resetmap 1.0]
    [list package require cedryn::area 1.0]
    [list source [file join $dir rows.tcl]]
    [list package provide cedryn::rows 1.0]
"

package ifneeded cedryn::size 1.0 "
    [list package require cedryn::rows 1.0]
    [list source [file join $dir size.tcl]]
    [list package provide cedryn::size 1.0]
"

package ifneeded cedryn::pll 1.0 "
    [list source [file join $dir pll.tcl]]
    [list package provide cedryn::pll 1.0]
"
