# Parasitics of the routed block at one RC corner: OpenRCX on the routed database with the kit's
# rules of that corner (onslew.pipeline.block runs it once per corner of SPEC.yaml, each with the
# rules SPEC.yaml pairs with it). A fresh run per corner: OpenRCX rewrites the wires in the
# database (a DEF written after it lacks the router's Metal2 min-area patches, M2.d).
#   ONS_ODB ONS_RCX_RULES ONS_SPEF
read_db $::env(ONS_ODB)
extract_parasitics -ext_model_file $::env(ONS_RCX_RULES)
write_spef $::env(ONS_SPEF)
puts "ONS_RCX_RULES $::env(ONS_RCX_RULES)"
exit
