package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases docs]

# docutils must be importable here; .ci/run installs it for python3
set python python3

# docutils stops at the first warning, and a heading folded into the paragraph above
# renders without one, so that case is looked for in the tree that docutils builds
set renderer {
import re
import sys
try:
    from docutils import nodes
    from docutils.core import publish_doctree, publish_from_doctree
    from docutils.utils import SystemMessage
except ImportError as problem:
    sys.exit(f"docutils cannot be imported by {sys.executable}: {problem}")

underline = re.compile(r'^([=\-~^"\'`#*+.:_])\1{2,}$')
settings = {'report_level': 2, 'halt_level': 2, 'warning_stream': False, 'input_encoding': 'utf-8'}
failures = []
for path in sys.argv[1:]:
    try:
        with open(path, encoding='utf-8') as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        failures.append(f"{path}: cannot be read: {problem}")
        continue
    try:
        tree = publish_doctree(text, source_path=path, settings_overrides=settings)
        publish_from_doctree(tree, writer_name='html', settings_overrides=settings)
    except SystemMessage as problem:
        failures.append(str(problem).split('\n')[0])
        continue

    source = text.split('\n')
    for paragraph in tree.findall(nodes.paragraph):
        lines = paragraph.astext().split('\n')
        for above, line in zip(lines, lines[1:]):
            if not underline.match(line):
                continue
            number = next((index + 1 for index in range(len(source) - 1)
                           if source[index].strip() == above and source[index + 1].strip() == line), 0)
            failures.append(f"{path}:{number}: heading '{above}' is folded into the paragraph above it")
if failures:
    sys.exit('\n'.join(failures))
print(f"rendered {len(sys.argv) - 1}")
}

proc render {files {interpreter {}}} {
    global python renderer
    if {$interpreter eq ""} {set interpreter $python}
    if {[llength $files] == 0} {error "no .rst file to render"}
    if {[catch {exec {*}$interpreter -c $renderer {*}$files 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error [string trim $output]
    }
    return $output
}

# every .rst of the tree, leaving out build output and hidden folders
proc documents {folder} {
    set found [glob -nocomplain -type f -directory $folder *.rst]
    foreach inner [glob -nocomplain -type d -directory $folder *] {
        if {[file tail $inner] eq "build"} continue
        lappend found {*}[documents $inner]
    }
    return [lsort $found]
}

test docs-render {every .rst of the repository renders without a warning} -body {
    set files [documents $root]
    list [expr {[llength $files] >= 4}] [render $files]
} -result [list 1 "rendered [llength [documents $root]]"]

test docs-clean {a clean case renders} -body {
    render [list [file join $cases clean.txt]]
} -result {rendered 1}

test docs-warning {a warning is fatal and names the file and line} -body {
    render [list [file join $cases clean.txt] [file join $cases warning.txt]]
} -returnCodes error -match glob -result {*warning.txt:7: (WARNING/2) Title underline too short.}

test docs-error {an unknown directive is fatal} -body {
    render [list [file join $cases error.txt]]
} -returnCodes error -match glob -result {*error.txt:4: (ERROR/3) Unknown directive type "nosuchdirective".}

test docs-folded {a heading without a blank line above it is found} -body {
    render [list [file join $cases folded.txt]]
} -returnCodes error -match glob -result {*folded.txt:5: heading 'Function tables' is folded into the paragraph above it}

test docs-missing {a missing file is an error} -body {
    render [list [file join $cases none.rst]]
} -returnCodes error -match glob -result {*none.rst: cannot be read:*}

test docs-no-files {an empty list is an error} -body {
    render {}
} -returnCodes error -result {no .rst file to render}

# -S leaves out site-packages, where docutils lives
test docs-no-docutils {an interpreter without docutils fails rather than skips} -body {
    render [list [file join $cases clean.txt]] [list $python -S]
} -returnCodes error -match glob -result {docutils cannot be imported by *}

cleanupTests
