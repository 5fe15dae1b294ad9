# the rows that pre_pdn.tcl took out
set block [ord::get_db_block]
foreach row $::frond_keeper_rows {
  lassign $row name site x y orient direction count spacing
  odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "frond_keeper: [llength $::frond_keeper_rows] double-height rows back"
