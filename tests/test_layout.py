import os
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_kit_pcells_load_in_a_private_temporary_directory(tmp_path):
    # The kit's loader writes <module>_pre.py into gettempdir() and deletes it;
    # two builds at once sharing /tmp deleted each other's files.
    script = textwrap.dedent(f"""
        import importlib.util, os, sys, tempfile
        removed = []
        real_remove = os.remove
        def remove(path, *a, **k):
            removed.append(path)
            return real_remove(path, *a, **k)
        os.remove = remove
        spec = importlib.util.spec_from_file_location('satreg_drawing', {os.path.join(ROOT, 'layout', 'drawing.py')!r})
        layout = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(layout)
        before = tempfile.gettempdir()
        layout.load_kit_pcells()
        os.remove = real_remove
        pre = [p for p in removed if p.endswith('_pre.py')]
        assert pre, 'the kit wrote no preprocessed module'
        folders = {{os.path.dirname(p) for p in pre}}
        assert len(folders) == 1, folders
        folder = folders.pop()
        assert folder != before, folder
        assert os.path.basename(folder).startswith('satreg_pcells_'), folder
        assert not os.path.exists(folder), folder
        assert tempfile.gettempdir() == before
        import klayout.db as db
        assert db.Library.library_by_name('SG13_dev') is not None
        print('ok', len(pre))
    """)
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": str(tmp_path)}, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("ok "), run.stdout
