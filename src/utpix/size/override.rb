# `ut size`: run a family macro with a temporary sizing file instead of cells/CELL/sizing.yaml.
# klayout -zz -r override.rb -rd macro=macros/FAMILY.rb -rd sizing=TMP.yaml -rd cell=C -rd out=X.gds
# The macro's own library is required first (the same file the macro requires, so it is
# not loaded twice), Utpix.sizing is redirected to the temporary file, then the macro runs
# unchanged. Nothing under macros/ or cells/ is touched.
require File.join(File.dirname(File.realpath($macro)), "lib", "utpix.rb")

module Utpix
  def self.sizing(_cell)
    YAML.load_file($sizing)
  end
end

load File.realpath($macro)
