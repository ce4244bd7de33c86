# LITHE: Library Inspection across Temperature Hot Extremes.
package provide lithe 0.1
package require lithe::commands
