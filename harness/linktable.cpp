// =============================================================================
// linktable.cpp    link table reader, as strict as lairrx.linktable
// =============================================================================
#include "linktable.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace {

const std::vector<std::string> kKeywords = {
    "scope", "corner", "source", "settled_frac", "noise_mv", "latency_words",
    "trim_settle_words", "cmp", "h1_mv", "dlev_mv", "offset_mv", "split_mv", "ofs_step_mv", "cursors"};
const std::set<std::string> kTrimKeywords = {"scope", "corner", "source", "trim_settle_words", "cmp"};
const std::set<std::string> kSources = {"schematic", "extracted", "model", "cases"};

[[noreturn]] void fail(const std::string& where, const std::string& message)
{
    throw LinkTableError(where + ": " + message);
}

double to_double(const std::string& where, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE)
        fail(where, "'" + text + "' is not a number");
    if (!std::isfinite(value))
        fail(where, "'" + text + "' is not a finite number");
    return value;
}

int to_int(const std::string& where, const std::string& text)
{
    static const std::regex integer("[+-]?[0-9]{1,9}");
    if (!std::regex_match(text, integer))
        fail(where, "'" + text + "' is not an integer");
    return std::stoi(text);
}

std::string to_word(const std::string& where, const std::string& text)
{
    static const std::regex name("[A-Za-z_][A-Za-z0-9_]*");
    if (!std::regex_match(text, name))
        fail(where, "'" + text + "' is not a name");
    return text;
}

struct Record {
    std::string where;
    std::vector<std::string> values;
};

const std::string& single(const std::string& keyword, const Record& record)
{
    if (record.values.size() != 1)
        fail(record.where, "'" + keyword + "' takes one value, got " + std::to_string(record.values.size()));
    return record.values[0];
}

void check_count(const std::string& keyword, const Record& record)
{
    if (record.values.size() != kCodes)
        fail(record.where, "'" + keyword + "' takes " + std::to_string(kCodes) + " values, got "
                               + std::to_string(record.values.size()));
}

}  // namespace

LinkTable read_link_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw LinkTableError(path + ": cannot read the link table");

    std::map<std::string, Record> seen;
    LinkTable table;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        line = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        std::vector<std::string> values;
        std::string value;
        while (fields >> value)
            values.push_back(value);
        if (values.empty())
            continue;

        std::string where = path + ":" + std::to_string(number);
        std::string keyword = values[0];
        values.erase(values.begin());
        bool known = false;
        for (const auto& candidate : kKeywords)
            known = known || candidate == keyword;
        if (!known)
            fail(where, "unknown keyword '" + keyword + "'");

        if (keyword == "cursors") {
            if (values.size() < 3)
                fail(where, "'cursors' takes GHF, MAIN and at least one cursor");
            int ghf = to_int(where, values[0]);
            CursorSet set;
            set.main = to_int(where, values[1]);
            for (size_t i = 2; i < values.size(); i++)
                set.values.push_back(to_double(where, values[i]));
            if (ghf < 0 || ghf >= kGhfCodes)
                fail(where, "GHF code " + std::to_string(ghf) + " outside 0..15");
            if (set.main < 0 || set.main >= static_cast<int>(set.values.size()))
                fail(where, "MAIN " + std::to_string(set.main) + " outside the cursors given");
            if (set.values.size() > kMaxCursors)
                fail(where, "more than " + std::to_string(kMaxCursors) + " cursors");
            if (table.cursors.count(ghf))
                fail(where, "cursors for GHF " + std::to_string(ghf) + " given twice");
            table.cursors[ghf] = set;
            continue;
        }
        if (seen.count(keyword))
            fail(where, "'" + keyword + "' given twice");
        seen[keyword] = Record{where, values};
    }

    // scope
    if (seen.count("scope")) {
        const Record& scope = seen["scope"];
        std::string name = to_word(scope.where, single("scope", scope));
        if (name != "lane" && name != "trim")
            fail(scope.where, "scope '" + name + "' is neither lane nor trim");
        table.trim_only = name == "trim";
    }
    for (const auto& keyword : kKeywords) {
        bool given = keyword == "cursors" ? !table.cursors.empty() : seen.count(keyword) > 0;
        bool needed = keyword != "scope" && keyword != "cursors"
                      && (!table.trim_only || kTrimKeywords.count(keyword));
        if (needed && !given)
            throw LinkTableError(path + ": missing " + keyword);
        if (table.trim_only && given && !kTrimKeywords.count(keyword))
            throw LinkTableError(path + ": '" + keyword + "' has no place in a trim table");
    }
    if (!table.trim_only && table.cursors.empty())
        throw LinkTableError(path + ": no cursors line");

    // scalars
    const Record& corner = seen["corner"];
    table.corner = to_word(corner.where, single("corner", corner));
    const Record& source = seen["source"];
    table.source = to_word(source.where, single("source", source));
    if (!kSources.count(table.source))
        fail(source.where, "source '" + table.source + "' is none of schematic, extracted, model, cases");

    const Record& settle = seen["trim_settle_words"];
    table.trim_settle_words = to_int(settle.where, single("trim_settle_words", settle));
    if (table.trim_settle_words < 0 || table.trim_settle_words > kMaxWords)
        fail(settle.where, "trim_settle_words outside 0..64");

    const Record& cmp = seen["cmp"];
    check_count("cmp", cmp);
    for (int code = 0; code < kCodes; code++) {
        const std::string& value = cmp.values[code];
        if (value == "x") {
            table.cmp[code] = kEither;
            continue;
        }
        table.cmp[code] = to_int(cmp.where, value);
        if (table.cmp[code] != 0 && table.cmp[code] != 1)
            fail(cmp.where, "cmp holds a value other than 0, 1 and x");
    }
    if (table.trim_only)
        return table;

    const Record& settled = seen["settled_frac"];
    table.settled_frac = to_double(settled.where, single("settled_frac", settled));
    if (table.settled_frac < 0.0 || table.settled_frac > 1.0)
        fail(settled.where, "settled_frac outside 0..1");
    const Record& noise = seen["noise_mv"];
    table.noise_mv = to_double(noise.where, single("noise_mv", noise));
    if (table.noise_mv < 0.0)
        fail(noise.where, "noise_mv is negative");

    const Record& latency = seen["latency_words"];
    table.latency_words = to_int(latency.where, single("latency_words", latency));
    if (table.latency_words < 0 || table.latency_words > kMaxWords)
        fail(latency.where, "latency_words outside 0..64");

    // vectors
    const Record& h1 = seen["h1_mv"];
    check_count("h1_mv", h1);
    const Record& dlev = seen["dlev_mv"];
    check_count("dlev_mv", dlev);
    for (int code = 0; code < kCodes; code++) {
        table.h1_mv[code] = to_double(h1.where, h1.values[code]);
        table.dlev_mv[code] = to_double(dlev.where, dlev.values[code]);
    }

    // offset terms, even, odd and error
    const Record& offset = seen["offset_mv"];
    const Record& split = seen["split_mv"];
    const Record& step = seen["ofs_step_mv"];
    for (const auto& [keyword, record] : {std::pair<const char*, const Record*>{"offset_mv", &offset},
                                          {"split_mv", &split}, {"ofs_step_mv", &step}})
        if (record->values.size() != kDecisions)
            fail(record->where, std::string("'") + keyword + "' takes 3 values (even, odd, error), got "
                                    + std::to_string(record->values.size()));
    for (int d = 0; d < kDecisions; d++) {
        table.offset_mv[d] = to_double(offset.where, offset.values[d]);
        table.split_mv[d] = to_double(split.where, split.values[d]);
        table.ofs_step_mv[d] = to_double(step.where, step.values[d]);
        if (table.split_mv[d] < 0.0)
            fail(split.where, "split_mv holds a negative value");
        if (table.ofs_step_mv[d] <= 0.0)
            fail(step.where, "ofs_step_mv holds a value not above 0");
    }
    return table;
}
