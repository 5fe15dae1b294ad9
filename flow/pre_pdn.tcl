# The rows of the double-height site go out before pdngen, and post_pdn.tcl puts them back.
# With them in, pdngen lays VPWR on the cells' outer VGND rails. ORFS sources both hooks
# inside a procedure, so the rows are kept in a global.
set ::frond_keeper_rows {}
set block [ord::get_db_block]
foreach row [$block getRows] {
  if {[[$row getSite] getName] == "frond_keeper_dh"} {
    lassign [$row getOrigin] x y
    lappend ::frond_keeper_rows [list [$row getName] [$row getSite] $x $y [$row getOrient] [$row getDirection] \
                                   [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
puts "frond_keeper: [llength $::frond_keeper_rows] double-height rows out for pdngen"
